# udspine cells at tt

Made by `udspine lib --corner tt --full` at commit 880676047574, in 1171 s.

## 1 Tables

The tables below were characterised in ngspice, each row's worth of points in a session of its own. The longest session ran 76.7 s, in the hold of D table of sky130_fd_sc_hd__dfrtp_1.

| cell | table | points | transients | simulated | sessions | longest session (s) | seconds |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_2 | A to X | 100 | 199 | 0 | 29 | 0.49 | 5.53 |
| sky130_fd_sc_hd__buf_2 | pin capacitance | 1 | 1 | 0 | 1 | 0.43 | 0.44 |
| sky130_fd_sc_hd__clkbuf_8 | A to X | 110 | 218 | 0 | 32 | 0.52 | 6.1 |
| sky130_fd_sc_hd__clkbuf_8 | pin capacitance | 1 | 1 | 0 | 1 | 0.56 | 0.56 |
| sky130_fd_sc_hd__dfrtp_1 | setup of D | 132 | 934 | 0 | 30 | 0.63 | 6.59 |
| sky130_fd_sc_hd__dfrtp_1 | setup of D | 143 | 889 | 0 | 32 | 0.61 | 7.1 |
| sky130_fd_sc_hd__dfrtp_1 | hold of D | 120 | 1119 | 1119 | 28 | 76.71 | 914.36 |
| sky130_fd_sc_hd__dfrtp_1 | hold of D | 143 | 1547 | 1547 | 31 | 74.01 | 1170.56 |
| sky130_fd_sc_hd__dfrtp_1 | removal | 110 | 677 | 0 | 25 | 0.36 | 5.95 |
| sky130_fd_sc_hd__dfrtp_1 | min_pulse_width of CLK | 9 | 185 | 0 | 3 | 0.54 | 1.1 |
| sky130_fd_sc_hd__dfrtp_1 | min_pulse_width of CLK | 9 | 212 | 0 | 3 | 0.36 | 0.83 |
| sky130_fd_sc_hd__dfrtp_1 | min_pulse_width of RESET_B | 7 | 159 | 0 | 2 | 0.31 | 0.52 |
| sky130_fd_sc_hd__dfrtp_1 | recovery | 112 | 753 | 0 | 26 | 0.34 | 5.82 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B to Q | 81 | 644 | 0 | 23 | 0.63 | 4.55 |
| sky130_fd_sc_hd__dfrtp_1 | CLK to Q | 49 | 85 | 0 | 13 | 0.23 | 2.41 |
| sky130_fd_sc_hd__dfrtp_1 | pin capacitance | 3 | 12 | 0 | 1 | 0.3 | 0.3 |

## 2 Constraints

The table below gives each constraint at the fastest slews, the transients per table point of the points' own searches and tests, the transients of the whole table per table point, which adds the midpoint tests whose lines were not added, and the midpoint tests that added points. A midpoint within half the off-grid limit of the interpolated value is tested, not searched, so its error is not known; the worst error is over the midpoints of the added lines.

| cell | constraint | table | at fastest slews (ps) | search transients per point | all transients per point | intervals checked | intervals added | worst midpoint error (ps) | size |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | setup of D | rise_constraint | 77.1 | 6.04 | 7.08 | 30 | 9 | 7.44 | 12 by 11 |
| sky130_fd_sc_hd__dfrtp_1 | setup of D | fall_constraint | 113.3 | 5.21 | 6.22 | 32 | 10 | 10.50 | 13 by 11 |
| sky130_fd_sc_hd__dfrtp_1 | hold of D | rise_constraint | -37.1 | 7.75 | 9.32 | 28 | 8 | 6.67 | 10 by 12 |
| sky130_fd_sc_hd__dfrtp_1 | hold of D | fall_constraint | -26.9 | 9.49 | 10.82 | 30 | 10 | 10.68 | 11 by 13 |
| sky130_fd_sc_hd__dfrtp_1 | removal | rise_constraint | 276.9 | 5.12 | 6.15 | 26 | 7 | 7.13 | 11 by 10 |
| sky130_fd_sc_hd__dfrtp_1 | min_pulse_width of CLK | rise_constraint | 161.7 | 12.56 | 20.56 | 10 | 2 | 13.20 | 9 |
| sky130_fd_sc_hd__dfrtp_1 | min_pulse_width of CLK | fall_constraint | 237.6 | 14.44 | 23.56 | 10 | 2 | 33.25 | 9 |
| sky130_fd_sc_hd__dfrtp_1 | min_pulse_width of RESET_B | fall_constraint | 302.9 | 13.71 | 22.71 | 6 | 0 | 2.28 | 7 |
| sky130_fd_sc_hd__dfrtp_1 | recovery | rise_constraint | -201.7 | 5.54 | 6.72 | 28 | 8 | 11.09 | 14 by 8 |
