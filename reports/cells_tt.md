# udspine cells at tt

Made by `udspine lib --corner tt` at commit ec3ce2bebbd9, in 254 s.

## 1 Tables

The tables below were characterised in ngspice, each row's worth of points in a session of its own. The longest session ran 29.5 s, in the removal table of sky130_fd_sc_hd__dfrtp_1.

| cell | table | points | transients | simulated | sessions | longest session (s) | seconds |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_2 | A to X | 100 | 199 | 199 | 29 | 1.14 | 27.41 |
| sky130_fd_sc_hd__buf_2 | pin capacitance | 1 | 1 | 1 | 1 | 0.71 | 0.71 |
| sky130_fd_sc_hd__clkbuf_8 | A to X | 110 | 218 | 218 | 32 | 2.1 | 50.31 |
| sky130_fd_sc_hd__clkbuf_8 | pin capacitance | 1 | 1 | 1 | 1 | 0.85 | 0.85 |
| sky130_fd_sc_hd__dfrtp_1 | recovery | 112 | 753 | 753 | 26 | 15.06 | 156.79 |
| sky130_fd_sc_hd__dfrtp_1 | removal | 110 | 677 | 677 | 25 | 29.51 | 254.24 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B to Q | 81 | 644 | 644 | 23 | 12.52 | 196.92 |
| sky130_fd_sc_hd__dfrtp_1 | CLK to Q | 49 | 85 | 85 | 13 | 4.96 | 49.94 |
| sky130_fd_sc_hd__dfrtp_1 | pin capacitance | 3 | 12 | 12 | 1 | 2.16 | 2.16 |

## 2 Constraints

The table below gives each constraint at the fastest slews of both pins, the transients per table point of the points' own searches and tests, the transients of the whole table per table point, which adds the midpoint tests whose lines were not added, and the midpoint tests that added points. A midpoint within 1.5 ps of the interpolated value is tested, not searched, so its error is not known; the worst error is over the midpoints of the added lines.

| cell | constraint | at fastest slews (ps) | search transients per point | all transients per point | intervals checked | intervals added | worst midpoint error (ps) | size |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | recovery | -201.7 | 5.54 | 6.72 | 28 | 8 | 11.09 | 14 by 8 |
| sky130_fd_sc_hd__dfrtp_1 | removal | 276.9 | 5.12 | 6.15 | 26 | 7 | 7.13 | 11 by 10 |
