# udspine cells at tt

Made by `udspine lib --corner tt` at commit bd8d161d9f94, in 174 s.

## 1 Tables

The tables below were characterised in ngspice, each row's worth of points in a session of its own. The longest session ran 21.1 s, in the removal table of sky130_fd_sc_hd__dfrtp_1.

| cell | table | points | transients | simulated | sessions | longest session (s) | seconds |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_2 | A to X | 100 | 199 | 0 | 29 | 0.22 | 3.36 |
| sky130_fd_sc_hd__buf_2 | pin capacitance | 1 | 1 | 0 | 1 | 0.18 | 0.18 |
| sky130_fd_sc_hd__clkbuf_8 | A to X | 110 | 218 | 0 | 32 | 0.21 | 3.21 |
| sky130_fd_sc_hd__clkbuf_8 | pin capacitance | 1 | 1 | 0 | 1 | 0.21 | 0.21 |
| sky130_fd_sc_hd__dfrtp_1 | recovery | 112 | 753 | 383 | 26 | 10.13 | 105.65 |
| sky130_fd_sc_hd__dfrtp_1 | removal | 110 | 677 | 348 | 25 | 21.09 | 173.16 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B to Q | 81 | 644 | 0 | 23 | 0.16 | 2.57 |
| sky130_fd_sc_hd__dfrtp_1 | CLK to Q | 49 | 85 | 0 | 13 | 0.17 | 1.28 |
| sky130_fd_sc_hd__dfrtp_1 | pin capacitance | 3 | 12 | 0 | 1 | 0.1 | 0.1 |

## 2 Constraints

The table below gives each constraint at the fastest slews of both pins, the transients per table point of the points' own searches and tests, the transients of the whole table per table point, which adds the midpoint tests whose lines were not added, and the midpoint tests that added points. A midpoint within 1.5 ps of the interpolated value is tested, not searched, so its error is not known; the worst error is over the midpoints of the added lines.

| cell | constraint | at fastest slews (ps) | search transients per point | all transients per point | intervals checked | intervals added | worst midpoint error (ps) | size |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | recovery | -201.7 | 5.54 | 6.72 | 28 | 8 | 11.09 | 14 by 8 |
| sky130_fd_sc_hd__dfrtp_1 | removal | 276.9 | 5.12 | 6.15 | 26 | 7 | 7.13 | 11 by 10 |
