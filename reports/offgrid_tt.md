# Constraints off the grid: sky130_fd_sc_hd__dfrtp_1

Made by `udspine check offgrid --corner tt` at commit e922a2a023b4.

Each point below was searched afresh in ngspice and compared with the table's bilinear value.

| constraint | related_pin_transition (ns) | constrained_pin_transition (ns) | table (ps) | search (ps) | error (ps) | limit (ps) | result |
|---|---|---|---|---|---|---|---|
| recovery_rising | 0.0762 | 0.2290 | -174.5 | -174.5 | +0.00 | 3 | pass |
| recovery_rising | 1.3938 | 1.0754 | -184.0 | -185.0 | +0.94 | 3 | pass |
| recovery_rising | 0.0381 | 0.9338 | 55.8 | 55.2 | +0.63 | 3 | pass |
| removal_rising | 0.0762 | 0.2290 | 353.7 | 353.1 | +0.62 | 3 | pass |
| removal_rising | 1.2877 | 1.3938 | 861.4 | 863.0 | -1.56 | 3 | pass |
| removal_rising | 0.0381 | 1.3585 | 674.1 | 674.4 | -0.31 | 3 | pass |
