# Recovery search cost: sky130_fd_sc_hd__dfrtp_1

Made by `udspine bench --corner tt` at commit 74b15f74234f.

Both searches ran the 49 points of the 7 by 7 recovery_rising table without the cache, one ngspice session each. The plain bracket is centred on the value rounded to 100 ps, and both counts include the undisturbed run of each CLK slew.

| search | transients per point | seconds per table |
|---|---|---|
| neighbour-seeded bracket | 9.0 | 99.5 |
| plain bisection, 400 ps bracket | 12.1 | 127.4 |

The two tables differ by 0.31 ps at most.
