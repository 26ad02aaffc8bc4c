# Constraint search cost: sky130_fd_sc_hd__dfrtp_1

Made by `udspine bench --corner tt` at commit f8e32a88a98d.

## 1 Transients per point

The predicted and neighbour-seeded searches each built the recovery_rising and removal_rising tables as `udspine lib` does, with the points added between entries, and plain bisection then searched every point of the predicted table. The runs used no cache, and each row's worth of points ran in a session of its own. The search count of a point is the transients spent at it: its search, the undisturbed run of its CLK slew where it was the first point of a row, and the midpoint tests made at it. The count of all transients adds the midpoint tests and searches whose lines were not added. Differences are taken over the points that both tables hold.

| constraint | search | points | search transients per point | all transients per point | seconds per table | longest session (s) | largest difference from plain (ps) |
|---|---|---|---|---|---|---|---|
| recovery | predicted bracket | 112 | 5.54 | 6.72 | 202.3 | 14.1 | 0.39 |
| recovery | neighbour seed | 104 | 8.60 | 13.10 | 341.9 | 22.1 | 0.37 |
| recovery | plain bisection, 400 ps bracket | 112 | 12.12 | 12.12 | 340.2 | 41.4 | 0.00 |
| removal | predicted bracket | 110 | 5.12 | 6.15 | 350.7 | 34.4 | 0.39 |
| removal | neighbour seed | 132 | 8.35 | 12.17 | 741.9 | 33.2 | 0.35 |
| removal | plain bisection, 400 ps bracket | 110 | 12.00 | 12.00 | 603.3 | 94.7 | 0.00 |

## 2 Prediction errors

The table below gives the worst error of the predicted search's centres in each table, by kind of prediction (section 7.3 of the design).

| constraint | between (ps) | extrapolated (ps) | midpoint (ps) | clear (ps) | clock (ps) |
|---|---|---|---|---|---|
| recovery | 0.62 | 2.79 | 7.94 | 20.93 | 13.12 |
| removal | 0.38 | 2.49 | 7.14 | 54.58 | 7.38 |
