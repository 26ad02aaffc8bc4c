# Hand wire model against Magic at tt

Made by `udspine check calibration --corner tt` at commit 36ea499eacce.

Each layout is one wire of 36.8 um at the layer's minimum width, drawn by a generated Magic script and extracted flat with style ngspice(). The row layouts run over four sky130_fd_sc_hd__dfrtp_1 cells on the track that a CLK spine takes. Resistance is taken between the two end labels and capacitance is the wire's total, with coupling to the neighbours at a Miller factor of 1. The limits are 5% on resistance and 10% on capacitance and on neighbour coupling (Lecture 9, "Wire extraction").

## 1 Results

The table below gives the hand figure, Magic's, and the error of the hand model.

| layout | R hand (ohm) | R Magic (ohm) | R error (%) | C hand (fF) | C Magic (fF) | C error (%) | coupling hand (fF) | coupling Magic (fF) | coupling error (%) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| met1_bare_w0p14_l36p8_y1p515 | 32.853 | 32.853 | -0.00 | 3.130 | 3.130 | +0.00 | | | | pass |
| met1_neighbours_w0p14_l36p8_s0p14_y1p515 | 32.853 | 32.853 | -0.00 | 8.585 | 8.585 | +0.00 | 8.304 | 8.304 | +0.00 | pass |
| met1_row_w0p14_l36p8_4xdfrtp_1_y1p515 | 32.853 | 32.853 | -0.00 | 7.642 | 7.642 | -0.00 | | | | pass |
| met2_bare_w0p14_l36p8_y1p3 | 32.853 | 32.853 | -0.00 | 2.880 | 2.880 | -0.00 | | | | pass |
| met2_neighbours_w0p14_l36p8_s0p14_y1p3 | 32.853 | 32.853 | -0.00 | 8.551 | 8.551 | -0.00 | 8.364 | 8.364 | -0.00 | pass |
| met2_row_w0p14_l36p8_4xdfrtp_1_y1p3 | 32.853 | 32.853 | -0.00 | 4.501 | 4.501 | +0.01 | | | | pass |
| met3_bare_w0p3_l36p8_y1p3 | 5.765 | 5.765 | -0.00 | 3.178 | 3.178 | +0.00 | | | | pass |
| met3_neighbours_w0p3_l36p8_s0p3_y1p3 | 5.765 | 5.765 | -0.00 | 8.084 | 8.084 | -0.00 | 7.781 | 7.781 | -0.00 | pass |
| met3_row_w0p3_l36p8_4xdfrtp_1_y1p3 | 5.765 | 5.765 | -0.00 | 4.159 | 4.210 | -1.22 | | | | pass |
| met4_bare_w0p3_l36p8_y1p3 | 5.765 | 5.765 | -0.00 | 2.815 | 2.815 | +0.00 | | | | pass |
| met4_neighbours_w0p3_l36p8_s0p3_y1p3 | 5.765 | 5.765 | -0.00 | 8.154 | 8.154 | +0.00 | 7.952 | 7.952 | +0.00 | pass |
| met4_row_w0p3_l36p8_4xdfrtp_1_y1p3 | 5.765 | 5.765 | -0.00 | 3.164 | 3.164 | +0.00 | | | | pass |

Over fets the hand model takes the poly rules alone. On met3 Magic matches the diffusion and the poly side-overlap rules there and removes the shielded fringe from ground twice, so the met3 row layout is expected to read about 1% under Magic.

## 2 Terms read from the tech file

The terms below were read from extract style ngspice() of the Magic tech file. The sheet and via resistances of Lecture 11, "Sky130 Resistances", are printed beside them for comparison and are not used.

| layer | sheet (mohm/sq) | lecture (mohm/sq) | area (aF/um2) | fringe (aF/um) | sidewall (aF) | sidewall offset (um) |
|---|---|---|---|---|---|---|
| met1 | 125 | 125 | 25.78 | 40.57 | 44 | 0.25 |
| met2 | 125 | 125 | 17.5 | 37.76 | 50 | 0.3 |
| met3 | 47 | 47 | 12.37 | 40.99 | 74 | 0.4 |
| met4 | 47 | 47 | 8.42 | 36.68 | 94 | 0.57 |

The via resistances per cut are compared in the same way.

| via | read (mohm) | lecture (mohm) |
|---|---|---|
| mcon | 9300 | 152000 |
| via | 4500 | 4500 |
| via2 | 3410 | 3410 |
| via3 | 3410 | 3410 |
