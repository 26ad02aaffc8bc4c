# Constraints off the grid: sky130_fd_sc_hd__dfrtp_1

Made by `udspine check offgrid --corner tt --full` at commit 880676047574.

Each point below was searched afresh in ngspice and compared with the table's bilinear value, or its linear value on a table of one axis. The limit is 3 ps for recovery and removal, and 5% or 2 ps, whichever is larger, for the others.

| pin | constraint | table | related_pin_transition (ns) | constrained_pin_transition (ns) | table (ps) | search (ps) | error (ps) | limit (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| CLK | min_pulse_width | fall_constraint | 0.0762 | none | 253.0 | 250.8 | +2.19 | 12.5 | pass |
| CLK | min_pulse_width | fall_constraint | 1.0754 | none | 1792.3 | 1792.3 | +0.00 | 89.6 | pass |
| CLK | min_pulse_width | fall_constraint | 0.0381 | none | 241.4 | 240.8 | +0.62 | 12.0 | pass |
| CLK | min_pulse_width | rise_constraint | 0.0647 | none | 167.4 | 167.1 | +0.31 | 8.4 | pass |
| CLK | min_pulse_width | rise_constraint | 1.0754 | none | 1792.3 | 1792.3 | +0.00 | 89.6 | pass |
| CLK | min_pulse_width | rise_constraint | 0.0381 | none | 163.9 | 163.6 | +0.31 | 8.2 | pass |
| D | hold_rising | fall_constraint | 0.0762 | 0.2290 | -101.4 | -101.4 | +0.00 | 5.1 | pass |
| D | hold_rising | fall_constraint | 1.2877 | 1.3938 | -319.7 | -318.8 | -0.94 | 15.9 | pass |
| D | hold_rising | fall_constraint | 0.0381 | 1.3585 | -431.3 | -431.0 | -0.31 | 21.6 | pass |
| D | hold_rising | rise_constraint | 0.0762 | 0.1758 | -69.3 | -69.0 | -0.31 | 3.4 | pass |
| D | hold_rising | rise_constraint | 1.2877 | 1.3938 | -110.2 | -109.6 | -0.63 | 5.5 | pass |
| D | hold_rising | rise_constraint | 0.0381 | 1.3585 | -175.6 | -175.9 | +0.31 | 8.8 | pass |
| D | setup_rising | fall_constraint | 0.0762 | 0.2290 | 191.3 | 191.3 | +0.00 | 9.6 | pass |
| D | setup_rising | fall_constraint | 1.3938 | 1.3938 | 451.7 | 451.7 | +0.00 | 22.6 | pass |
| D | setup_rising | fall_constraint | 0.0381 | 1.3585 | 617.5 | 617.8 | -0.31 | 30.9 | pass |
| D | setup_rising | rise_constraint | 0.0762 | 0.1758 | 104.7 | 104.1 | +0.63 | 5.2 | pass |
| D | setup_rising | rise_constraint | 1.2877 | 1.2877 | 144.4 | 144.7 | -0.31 | 7.2 | pass |
| D | setup_rising | rise_constraint | 0.0381 | 1.2169 | 242.0 | 243.3 | -1.25 | 12.2 | pass |
| RESET_B | min_pulse_width | fall_constraint | 0.0762 | none | 332.4 | 331.1 | +1.25 | 16.6 | pass |
| RESET_B | min_pulse_width | fall_constraint | 1.0754 | none | 1792.3 | 1792.3 | +0.00 | 89.6 | pass |
| RESET_B | min_pulse_width | fall_constraint | 0.0381 | none | 312.4 | 311.7 | +0.62 | 15.6 | pass |
| RESET_B | recovery_rising | rise_constraint | 0.0762 | 0.2290 | -174.4 | -174.7 | +0.31 | 3.0 | pass |
| RESET_B | recovery_rising | rise_constraint | 1.3938 | 1.0754 | -184.1 | -185.1 | +0.94 | 3.0 | pass |
| RESET_B | recovery_rising | rise_constraint | 0.0381 | 0.9338 | 55.9 | 55.0 | +0.94 | 3.0 | pass |
| RESET_B | removal_rising | rise_constraint | 0.0762 | 0.2290 | 353.6 | 353.0 | +0.62 | 3.0 | pass |
| RESET_B | removal_rising | rise_constraint | 1.2877 | 1.2877 | 835.3 | 837.8 | -2.50 | 3.0 | pass |
| RESET_B | removal_rising | rise_constraint | 0.0381 | 1.2169 | 637.2 | 638.5 | -1.25 | 3.0 | pass |
