# udspine cells at tt

Made by `udspine lib --corner tt` at commit 5545fe0fb126, in 284 s.

## 1 Tables

The tables below were characterised in ngspice, each row's worth of points in a session of its own. The longest session ran 14.8 s, in the recovery table of sky130_fd_sc_hd__dfrtp_1.

| cell | table | points | transients | simulated | sessions | longest session (s) | seconds |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_2 | A to X | 100 | 199 | 199 | 29 | 1.1 | 25.89 |
| sky130_fd_sc_hd__buf_2 | pin capacitance | 1 | 1 | 1 | 1 | 0.74 | 0.74 |
| sky130_fd_sc_hd__clkbuf_8 | A to X | 110 | 218 | 218 | 32 | 2.21 | 50.98 |
| sky130_fd_sc_hd__clkbuf_8 | pin capacitance | 1 | 1 | 1 | 1 | 0.71 | 0.71 |
| sky130_fd_sc_hd__dfrtp_1 | recovery | 112 | 753 | 753 | 26 | 14.83 | 174.32 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B to Q | 81 | 644 | 644 | 23 | 12.45 | 232.52 |
| sky130_fd_sc_hd__dfrtp_1 | CLK to Q | 49 | 85 | 85 | 13 | 5.76 | 53.1 |
| sky130_fd_sc_hd__dfrtp_1 | pin capacitance | 3 | 12 | 12 | 1 | 2.36 | 2.36 |

## 2 Constraints

The table below gives each constraint at the fastest slews, the transients per table point of the points' own searches and tests, the transients of the whole table per table point, which adds the midpoint tests whose lines were not added, and the midpoint tests that added points. A midpoint within half the off-grid limit of the interpolated value is tested, not searched, so its error is not known; the worst error is over the midpoints of the added lines.

| cell | constraint | table | at fastest slews (ps) | search transients per point | all transients per point | intervals checked | intervals added | worst midpoint error (ps) | size |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | recovery | rise_constraint | -201.7 | 5.54 | 6.72 | 28 | 8 | 11.09 | 14 by 8 |
