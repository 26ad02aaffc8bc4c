# udspine cells at tt

Made by `udspine lib --corner tt --no-cache` at commit 0ac498537912, in 282 s.

## 1 Tables

The tables below were characterised in ngspice, each row's worth of points in a session of its own. The longest session ran 28.0 s, in the removal table of sky130_fd_sc_hd__dfrtp_1.

| cell | table | points | transients | simulated | sessions | longest session (s) | seconds |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_2 | A to X | 100 | 199 | 199 | 29 | 1.07 | 25.37 |
| sky130_fd_sc_hd__buf_2 | pin capacitance | 1 | 1 | 1 | 1 | 0.73 | 0.73 |
| sky130_fd_sc_hd__clkbuf_8 | A to X | 110 | 218 | 218 | 32 | 1.74 | 46.01 |
| sky130_fd_sc_hd__clkbuf_8 | pin capacitance | 1 | 1 | 1 | 1 | 0.81 | 0.81 |
| sky130_fd_sc_hd__dfrtp_1 | recovery | 112 | 753 | 753 | 26 | 14.37 | 161.0 |
| sky130_fd_sc_hd__dfrtp_1 | removal | 110 | 677 | 677 | 25 | 28.01 | 281.3 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B to Q | 81 | 644 | 644 | 23 | 9.87 | 198.9 |
| sky130_fd_sc_hd__dfrtp_1 | CLK to Q | 49 | 85 | 85 | 13 | 4.36 | 48.08 |
| sky130_fd_sc_hd__dfrtp_1 | pin capacitance | 3 | 12 | 12 | 1 | 2.33 | 2.33 |

## 2 Constraints

The table below gives each constraint at the fastest slews of both pins, the transients per table point of the points' own searches and tests, the transients of the whole table per table point, which adds the midpoint tests whose lines were not added, and the midpoint tests that added points. A midpoint within 1.5 ps of the interpolated value is tested, not searched, so its error is not known; the worst error is over the midpoints of the added lines.

| cell | constraint | at fastest slews (ps) | search transients per point | all transients per point | intervals checked | intervals added | worst midpoint error (ps) | size |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | recovery | -201.7 | 5.54 | 6.72 | 28 | 8 | 11.09 | 14 by 8 |
| sky130_fd_sc_hd__dfrtp_1 | removal | 276.9 | 5.12 | 6.15 | 26 | 7 | 7.13 | 11 by 10 |
