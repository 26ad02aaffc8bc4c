# Constraints off the grid: sky130_fd_sc_hd__dfrtp_1

Made by `udspine check offgrid --corner tt` at commit 07b7209f9c97.

Each point below was searched afresh in ngspice and compared with the table's bilinear value.

| constraint | related_pin_transition (ns) | constrained_pin_transition (ns) | table (ps) | search (ps) | error (ps) | limit (ps) | result |
|---|---|---|---|---|---|---|---|
| recovery_rising | 0.0762 | 0.2290 | -174.4 | -174.7 | +0.31 | 3 | pass |
| recovery_rising | 1.3938 | 1.0754 | -184.1 | -185.1 | +0.94 | 3 | pass |
| recovery_rising | 0.0381 | 0.9338 | 55.9 | 55.0 | +0.94 | 3 | pass |
| removal_rising | 0.0762 | 0.2290 | 353.6 | 353.0 | +0.62 | 3 | pass |
| removal_rising | 1.2877 | 1.2877 | 835.3 | 837.8 | -2.50 | 3 | pass |
| removal_rising | 0.0381 | 1.2169 | 637.2 | 638.5 | -1.25 | 3 | pass |
