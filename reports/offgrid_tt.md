# Constraints off the grid: sky130_fd_sc_hd__dfrtp_1

Made by `udspine check offgrid --corner tt` at commit 5545fe0fb126.

Each point below was searched afresh in ngspice and compared with the table's bilinear value, or its linear value on a table of one axis. The limit is 3 ps for recovery and removal, and 5% or 2 ps, whichever is larger, for the others.

| pin | constraint | table | related_pin_transition (ns) | constrained_pin_transition (ns) | table (ps) | search (ps) | error (ps) | limit (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| RESET_B | recovery_rising | rise_constraint | 0.0762 | 0.2290 | -174.4 | -174.7 | +0.31 | 3.0 | pass |
| RESET_B | recovery_rising | rise_constraint | 1.3938 | 1.0754 | -184.1 | -185.1 | +0.94 | 3.0 | pass |
| RESET_B | recovery_rising | rise_constraint | 0.0381 | 0.9338 | 55.9 | 55.0 | +0.94 | 3.0 | pass |
