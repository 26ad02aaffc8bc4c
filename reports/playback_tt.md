# Driver and pi models against the transistor netlist at tt

Made by `udspine check playback --corner tt` at commit 87a10b57b78f.

Each point drives one extracted spine, as written by `udspine check extraction`, from its driver cell at an input slew off the driver fit's grid (0.065, 0.33 ns). The reference runs the driver's C-extracted netlist into the full network with every tap cell's netlist. The model takes each output crossing (lower slew, output threshold, upper slew) with its own load: every tap holds its pin's capacitance up to that crossing, each band of the pin's ramp weighted by the time a resistive drive takes to cross it, at the far tap's slew. That load gives the crossing's pi model. The driver's ramp behind its resistance drives the pi model in ngspice at the effective capacitance by charge at the output threshold for the middle crossing and at the upper slew threshold for both slew crossings. Each tap crossing is the two-moment transfer of the tap (two poles, or a pole and a zero near the driver) driven by the model's pin waveform. Compared are the 50% delay from the input and the 20-80% slew, rising and falling, at the driver pin and every tap. The limit is 5% or 2 ps, whichever is larger, on the worst point.

## 1 Worst error per driver, layer and tap count

The table below gives the worst delay and slew error of each group, as a share of the reference.

| driver | layer | taps | points | worst delay error (%) | at | worst slew error (%) | at | result |
|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | met2 | 8 | 72 | -0.35 | tap8 fall, 0.33 ns | +0.93 | driver rise, 0.33 ns | pass |
| clkbuf_8 | met2 | 64 | 520 | +2.36 | driver rise, 0.065 ns | +3.82 | tap1 fall, 0.33 ns | pass |
| clkbuf_8 | met1 | 8 | 72 | +0.40 | driver rise, 0.065 ns | +1.28 | driver rise, 0.33 ns | pass |
| clkbuf_8 | met3 | 8 | 72 | -0.36 | tap8 fall, 0.33 ns | +0.81 | driver rise, 0.33 ns | pass |
| clkbuf_8 | met4 | 8 | 72 | -0.36 | tap8 rise, 0.33 ns | +0.55 | driver rise, 0.33 ns | pass |
| buf_2 | met2 | 8 | 72 | +0.46 | driver rise, 0.065 ns | -1.72 | tap8 rise, 0.065 ns | pass |
| buf_2 | met2 | 64 | 520 | +2.16 | driver rise, 0.065 ns | +3.35 | tap64 rise, 0.33 ns | pass |
| buf_2 | met1 | 8 | 72 | +0.53 | driver rise, 0.065 ns | -1.49 | tap8 rise, 0.065 ns | pass |
| buf_2 | met3 | 8 | 72 | +0.42 | driver rise, 0.065 ns | -1.65 | tap8 rise, 0.065 ns | pass |
| buf_2 | met4 | 8 | 72 | +0.42 | driver rise, 0.065 ns | -1.70 | tap8 rise, 0.065 ns | pass |

## 2 Models used

The table below gives, for each point, edge and output crossing, the tap capacitance up to that crossing, the pi model of the spine with its taps, the effective capacitance and the driver model there.

| spine | input (ns) | edge | crossing | tap C (fF) | C near (fF) | R (ohm) | C far (fF) | Ceff (fF) | ramp start (ps) | ramp (ps) | driver R (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | low | 1.647 | 2.55 | 36.6 | 20.35 | 22.74 | 76.8 | 67.1 | 951 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | middle | 1.701 | 2.59 | 36.6 | 20.75 | 22.92 | 76.7 | 67.4 | 950 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | high | 1.747 | 2.62 | 36.6 | 21.08 | 23.54 | 76.5 | 68.4 | 945 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | low | 1.471 | 2.43 | 36.5 | 19.06 | 21.26 | 110.2 | 63.4 | 610 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | middle | 1.558 | 2.49 | 36.6 | 19.70 | 21.77 | 110.2 | 64.0 | 606 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | high | 1.631 | 2.54 | 36.6 | 20.24 | 22.52 | 110.2 | 64.9 | 601 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | low | 1.649 | 2.55 | 36.6 | 20.37 | 22.76 | 151.7 | 78.1 | 981 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | middle | 1.705 | 2.59 | 36.6 | 20.77 | 23.00 | 151.6 | 78.4 | 979 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | high | 1.761 | 2.63 | 36.7 | 21.19 | 23.66 | 151.5 | 79.4 | 973 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | low | 1.472 | 2.43 | 36.5 | 19.07 | 21.28 | 225.5 | 69.1 | 627 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | middle | 1.558 | 2.49 | 36.6 | 19.70 | 21.81 | 225.6 | 69.6 | 622 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | high | 1.634 | 2.54 | 36.6 | 20.26 | 22.55 | 225.6 | 70.5 | 617 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | rise | low | 1.695 | 29.30 | 253.0 | 158.79 | 175.49 | 1.8 | 330.5 | 693 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | rise | middle | 1.802 | 30.35 | 253.0 | 164.61 | 160.29 | 10.2 | 303.3 | 696 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | rise | high | 2.272 | 34.93 | 253.1 | 190.08 | 209.74 | -17.1 | 391.7 | 687 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | fall | low | 1.496 | 27.36 | 252.9 | 148.00 | 154.43 | 86.1 | 216.9 | 397 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | fall | middle | 1.581 | 28.19 | 252.9 | 152.62 | 135.37 | 91.3 | 194.3 | 400 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | fall | high | 1.747 | 29.80 | 253.0 | 161.60 | 168.44 | 82.1 | 233.6 | 395 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | rise | low | 1.691 | 29.26 | 253.0 | 158.59 | 175.28 | 83.4 | 331.5 | 694 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | rise | middle | 1.797 | 30.30 | 253.0 | 164.35 | 160.18 | 91.6 | 304.8 | 696 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | rise | high | 2.268 | 34.89 | 253.1 | 189.85 | 209.50 | 64.8 | 392.2 | 687 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | fall | low | 1.503 | 27.42 | 252.9 | 148.36 | 154.80 | 204.7 | 218.9 | 397 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | fall | middle | 1.589 | 28.26 | 252.9 | 153.04 | 136.04 | 209.7 | 196.9 | 400 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | fall | high | 1.752 | 29.85 | 253.0 | 161.87 | 168.71 | 200.7 | 235.4 | 395 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | low | 1.649 | 4.02 | 32.9 | 23.61 | 27.47 | 75.2 | 74.7 | 914 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | middle | 1.705 | 4.07 | 32.9 | 24.01 | 27.63 | 75.2 | 75.0 | 913 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | high | 1.762 | 4.13 | 32.9 | 24.41 | 28.36 | 74.9 | 76.2 | 907 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | low | 1.472 | 3.86 | 32.8 | 22.36 | 25.97 | 110.1 | 68.9 | 579 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | middle | 1.559 | 3.94 | 32.8 | 22.97 | 26.44 | 110.1 | 69.5 | 576 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | high | 1.634 | 4.01 | 32.9 | 23.51 | 27.25 | 110.1 | 70.4 | 571 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | low | 1.651 | 4.03 | 32.9 | 23.62 | 27.48 | 150.7 | 85.0 | 938 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | middle | 1.707 | 4.08 | 32.9 | 24.02 | 27.70 | 150.7 | 85.4 | 936 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | high | 1.776 | 4.14 | 32.9 | 24.51 | 28.48 | 150.5 | 86.5 | 929 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | low | 1.473 | 3.86 | 32.8 | 22.37 | 25.98 | 225.7 | 74.3 | 593 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | middle | 1.560 | 3.94 | 32.8 | 22.98 | 26.48 | 225.7 | 74.8 | 590 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | high | 1.637 | 4.01 | 32.9 | 23.53 | 27.27 | 225.8 | 75.7 | 584 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | low | 1.646 | 1.05 | 13.4 | 21.85 | 22.83 | 76.8 | 67.3 | 950 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | middle | 1.701 | 1.06 | 13.4 | 22.28 | 23.16 | 76.7 | 67.8 | 948 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | high | 1.747 | 1.06 | 13.4 | 22.64 | 23.63 | 76.5 | 68.6 | 944 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | low | 1.471 | 1.03 | 13.3 | 20.47 | 21.40 | 110.2 | 63.6 | 608 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | middle | 1.557 | 1.04 | 13.4 | 21.15 | 22.01 | 110.2 | 64.3 | 604 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | high | 1.631 | 1.05 | 13.4 | 21.73 | 22.67 | 110.2 | 65.1 | 600 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | low | 1.649 | 1.05 | 13.4 | 21.87 | 22.85 | 151.6 | 78.2 | 980 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | middle | 1.704 | 1.06 | 13.4 | 22.30 | 23.21 | 151.6 | 78.7 | 977 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | high | 1.760 | 1.07 | 13.4 | 22.75 | 23.74 | 151.5 | 79.5 | 972 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | low | 1.472 | 1.03 | 13.3 | 20.48 | 21.41 | 225.5 | 69.2 | 625 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | middle | 1.559 | 1.04 | 13.4 | 21.16 | 22.04 | 225.6 | 69.9 | 621 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | high | 1.634 | 1.05 | 13.4 | 21.75 | 22.70 | 225.6 | 70.6 | 616 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | low | 1.646 | 0.82 | 16.9 | 20.96 | 21.71 | 77.2 | 65.5 | 959 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | middle | 1.700 | 0.83 | 16.9 | 21.39 | 22.01 | 77.1 | 65.9 | 957 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | high | 1.744 | 0.83 | 16.9 | 21.74 | 22.49 | 76.9 | 66.7 | 953 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | low | 1.470 | 0.81 | 16.9 | 19.58 | 20.27 | 110.0 | 62.2 | 630 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | middle | 1.557 | 0.82 | 16.9 | 20.26 | 20.87 | 110.1 | 62.9 | 618 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | high | 1.630 | 0.82 | 16.9 | 20.84 | 21.54 | 110.2 | 63.8 | 607 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | low | 1.648 | 0.83 | 16.9 | 20.98 | 21.73 | 151.9 | 76.6 | 991 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | middle | 1.704 | 0.83 | 16.9 | 21.42 | 22.07 | 151.8 | 77.1 | 988 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | high | 1.757 | 0.83 | 16.9 | 21.85 | 22.60 | 151.7 | 77.8 | 983 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | low | 1.471 | 0.81 | 16.9 | 19.58 | 20.28 | 225.3 | 67.9 | 649 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | middle | 1.558 | 0.82 | 16.9 | 20.27 | 20.89 | 225.4 | 68.6 | 635 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | high | 1.633 | 0.82 | 16.9 | 20.86 | 21.56 | 225.5 | 69.4 | 624 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | low | 1.668 | 2.56 | 36.6 | 20.49 | 23.00 | 26.5 | 179.2 | 2901 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | middle | 1.740 | 2.61 | 36.6 | 21.02 | 23.48 | 25.4 | 182.6 | 2897 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | high | 1.966 | 2.77 | 36.7 | 22.68 | 25.38 | 21.3 | 196.2 | 2882 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | low | 1.479 | 2.44 | 36.5 | 19.11 | 21.41 | 108.1 | 100.9 | 1124 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | middle | 1.566 | 2.49 | 36.6 | 19.74 | 21.98 | 107.9 | 102.5 | 1119 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | high | 1.653 | 2.55 | 36.6 | 20.38 | 22.79 | 107.6 | 104.8 | 1113 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | low | 1.669 | 2.56 | 36.6 | 20.50 | 23.01 | 93.2 | 182.5 | 2905 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | middle | 1.742 | 2.61 | 36.6 | 21.04 | 23.49 | 92.2 | 185.9 | 2900 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | high | 1.970 | 2.77 | 36.7 | 22.71 | 25.41 | 88.2 | 199.4 | 2884 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | low | 1.480 | 2.44 | 36.5 | 19.12 | 21.42 | 223.9 | 105.2 | 1134 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | middle | 1.566 | 2.50 | 36.6 | 19.75 | 21.99 | 223.8 | 106.8 | 1128 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | high | 1.655 | 2.56 | 36.6 | 20.40 | 22.81 | 223.5 | 109.1 | 1122 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | rise | low | 1.707 | 29.41 | 253.0 | 159.42 | 185.58 | -336.1 | 1344.6 | 2642 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | rise | middle | 1.908 | 31.37 | 253.0 | 170.32 | 192.56 | -351.7 | 1394.7 | 2641 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | rise | high | 2.328 | 35.48 | 253.1 | 193.12 | 224.65 | -423.7 | 1624.8 | 2637 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | fall | low | 1.509 | 27.48 | 252.9 | 148.71 | 167.46 | 8.6 | 537.6 | 935 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | fall | middle | 1.596 | 28.33 | 252.9 | 153.40 | 162.06 | 12.8 | 521.0 | 936 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | fall | high | 1.902 | 31.31 | 253.0 | 169.99 | 191.28 | -10.0 | 611.0 | 932 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | rise | low | 1.707 | 29.41 | 253.0 | 159.42 | 185.58 | -267.0 | 1344.8 | 2642 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | rise | middle | 1.908 | 31.37 | 253.0 | 170.32 | 192.56 | -282.7 | 1394.8 | 2641 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | rise | high | 2.328 | 35.48 | 253.1 | 193.12 | 224.65 | -354.5 | 1624.9 | 2637 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | fall | low | 1.505 | 27.44 | 252.9 | 148.50 | 167.23 | 127.6 | 537.1 | 935 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | fall | middle | 1.592 | 28.29 | 252.9 | 153.20 | 161.86 | 131.8 | 520.7 | 936 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | fall | high | 1.900 | 31.30 | 253.0 | 169.91 | 191.20 | 109.0 | 611.0 | 932 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | low | 1.671 | 4.05 | 32.9 | 23.80 | 27.79 | 16.0 | 213.5 | 2862 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | middle | 1.749 | 4.12 | 32.9 | 24.35 | 28.32 | 14.9 | 217.2 | 2858 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | high | 2.019 | 4.37 | 33.0 | 26.26 | 30.57 | 10.0 | 233.3 | 2839 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | low | 1.482 | 3.88 | 32.8 | 22.46 | 26.19 | 106.3 | 114.5 | 1091 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | middle | 1.568 | 3.96 | 32.8 | 23.07 | 26.74 | 106.0 | 116.0 | 1087 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | high | 1.660 | 4.04 | 32.9 | 23.72 | 27.61 | 105.7 | 118.5 | 1081 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | low | 1.671 | 4.05 | 32.9 | 23.80 | 27.80 | 83.1 | 216.1 | 2864 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | middle | 1.749 | 4.12 | 32.9 | 24.35 | 28.32 | 82.0 | 219.8 | 2860 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | high | 2.019 | 4.37 | 33.0 | 26.26 | 30.57 | 77.3 | 235.6 | 2841 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | low | 1.482 | 3.88 | 32.8 | 22.46 | 26.19 | 222.4 | 118.4 | 1098 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | middle | 1.568 | 3.96 | 32.8 | 23.07 | 26.75 | 222.3 | 119.9 | 1094 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | high | 1.662 | 4.04 | 32.9 | 23.73 | 27.62 | 222.0 | 122.4 | 1088 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | low | 1.668 | 1.05 | 13.4 | 21.98 | 23.01 | 26.5 | 179.3 | 2901 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | middle | 1.740 | 1.06 | 13.4 | 22.55 | 23.55 | 25.3 | 183.1 | 2897 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | high | 1.965 | 1.09 | 13.4 | 24.33 | 25.39 | 21.3 | 196.3 | 2882 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | low | 1.479 | 1.02 | 13.3 | 20.50 | 21.47 | 108.1 | 101.0 | 1123 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | middle | 1.566 | 1.04 | 13.4 | 21.18 | 22.11 | 107.9 | 102.9 | 1118 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | high | 1.653 | 1.05 | 13.4 | 21.87 | 22.86 | 107.6 | 105.0 | 1113 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | low | 1.669 | 1.05 | 13.4 | 21.99 | 23.02 | 93.2 | 182.6 | 2904 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | middle | 1.742 | 1.06 | 13.4 | 22.57 | 23.56 | 92.1 | 186.4 | 2900 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | high | 1.969 | 1.09 | 13.4 | 24.35 | 25.42 | 88.2 | 199.4 | 2884 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | low | 1.480 | 1.02 | 13.3 | 20.51 | 21.48 | 223.9 | 105.4 | 1132 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | middle | 1.566 | 1.04 | 13.4 | 21.19 | 22.12 | 223.7 | 107.1 | 1127 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | high | 1.655 | 1.05 | 13.4 | 21.88 | 22.87 | 223.5 | 109.2 | 1122 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | low | 1.667 | 0.82 | 16.9 | 21.09 | 21.89 | 28.9 | 171.3 | 2910 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | middle | 1.739 | 0.83 | 16.9 | 21.66 | 22.41 | 27.8 | 175.0 | 2906 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | high | 1.953 | 0.85 | 17.0 | 23.35 | 24.17 | 23.9 | 187.6 | 2892 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | low | 1.479 | 0.81 | 16.9 | 19.60 | 20.34 | 108.3 | 97.7 | 1146 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | middle | 1.565 | 0.81 | 16.9 | 20.29 | 20.97 | 108.2 | 99.6 | 1133 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | high | 1.651 | 0.82 | 16.9 | 20.97 | 21.71 | 108.0 | 101.7 | 1120 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | low | 1.667 | 0.82 | 16.9 | 21.09 | 21.89 | 95.6 | 174.6 | 2914 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | middle | 1.739 | 0.83 | 16.9 | 21.66 | 22.41 | 94.5 | 178.3 | 2910 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | high | 1.958 | 0.85 | 17.0 | 23.40 | 24.21 | 90.7 | 191.0 | 2894 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | low | 1.479 | 0.81 | 16.9 | 19.60 | 20.34 | 224.0 | 102.2 | 1159 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | middle | 1.566 | 0.81 | 16.9 | 20.29 | 20.98 | 224.0 | 104.0 | 1144 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | high | 1.653 | 0.82 | 16.9 | 20.98 | 21.73 | 223.9 | 106.1 | 1130 |

## 3 Misses

No point misses.
