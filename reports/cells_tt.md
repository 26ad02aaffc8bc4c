# udspine cells at tt

Made by `udspine lib --corner tt` at commit e922a2a023b4, in 719 s.

## 1 Tables

The tables below were characterised in ngspice, one session per table.

| cell | table | points | transients | simulated | seconds |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_2 | A to X | 100 | 199 | 199 | 17.51 |
| sky130_fd_sc_hd__buf_2 | pin capacitance | 1 | 1 | 1 | 7.42 |
| sky130_fd_sc_hd__clkbuf_8 | A to X | 110 | 218 | 218 | 42.26 |
| sky130_fd_sc_hd__clkbuf_8 | pin capacitance | 1 | 1 | 1 | 7.74 |
| sky130_fd_sc_hd__dfrtp_1 | recovery | 104 | 1362 | 1362 | 290.27 |
| sky130_fd_sc_hd__dfrtp_1 | removal | 132 | 1606 | 1606 | 668.69 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B to Q | 81 | 644 | 644 | 216.46 |
| sky130_fd_sc_hd__dfrtp_1 | CLK to Q | 49 | 85 | 85 | 50.69 |
| sky130_fd_sc_hd__dfrtp_1 | pin capacitance | 3 | 12 | 12 | 9.56 |

## 2 Constraints

The table below gives each constraint at the fastest slews of both pins, the transients per table point of the search itself, and the midpoint searches that added points.

| cell | constraint | at fastest slews (ps) | transients per point | intervals checked | worst midpoint error (ps) | size |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | recovery | -201.7 | 8.7 | 26 | 10.94 | 13 by 8 |
| sky130_fd_sc_hd__dfrtp_1 | removal | 276.9 | 8.4 | 30 | 7.19 | 12 by 11 |
