# Driver and pi models against the transistor netlist at tt

Made by `udspine check playback --corner tt` at commit 07b7209f9c97.

Each point drives one extracted spine, as written by `udspine check extraction`, from its driver cell at an input slew off the driver fit's grid (0.065, 0.33 ns). The reference runs the driver's C-extracted netlist into the full network with every tap cell's netlist. The model takes each output crossing (lower slew, output threshold, upper slew) with its own load: every tap holds its pin's capacitance up to that crossing, each band of the pin's ramp weighted by the time a resistive drive takes to cross it, at the far tap's slew. That load gives the crossing's pi model. The driver's ramp behind its resistance drives the pi model in ngspice at the effective capacitance by charge at the output threshold for the middle crossing and at the upper slew threshold for both slew crossings. Each tap crossing is the two-moment transfer of the tap (two poles, or a pole and a zero near the driver) driven by the model's pin waveform. Compared are the 50% delay from the input and the 20-80% slew, rising and falling, at the driver pin and every tap. The limit is 5% or 2 ps, whichever is larger, on the worst point.

## 1 Worst error per driver, layer and tap count

The table below gives the worst delay and slew error of each group, as a share of the reference.

| driver | layer | taps | points | worst delay error (%) | at | worst slew error (%) | at | result |
|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | met2 | 8 | 72 | -0.35 | tap8 fall, 0.33 ns | +0.93 | driver rise, 0.33 ns | pass |
| clkbuf_8 | met2 | 64 | 520 | +2.14 | driver rise, 0.065 ns | +3.67 | tap1 fall, 0.33 ns | pass |
| clkbuf_8 | met1 | 8 | 72 | +0.40 | driver rise, 0.065 ns | +1.24 | driver rise, 0.33 ns | pass |
| clkbuf_8 | met3 | 8 | 72 | -0.36 | tap8 fall, 0.33 ns | +0.83 | driver rise, 0.33 ns | pass |
| clkbuf_8 | met4 | 8 | 72 | -0.37 | tap8 rise, 0.33 ns | +0.56 | driver rise, 0.33 ns | pass |
| buf_2 | met2 | 8 | 72 | +0.48 | driver rise, 0.065 ns | -1.68 | tap8 rise, 0.065 ns | pass |
| buf_2 | met2 | 64 | 520 | +2.39 | driver rise, 0.065 ns | +3.36 | tap64 rise, 0.33 ns | pass |
| buf_2 | met1 | 8 | 72 | +0.54 | driver rise, 0.065 ns | -1.50 | tap8 rise, 0.065 ns | pass |
| buf_2 | met3 | 8 | 72 | +0.44 | driver rise, 0.065 ns | -1.62 | tap8 rise, 0.065 ns | pass |
| buf_2 | met4 | 8 | 72 | +0.40 | driver rise, 0.065 ns | -1.69 | tap8 rise, 0.065 ns | pass |

## 2 Models used

The table below gives, for each point, edge and output crossing, the tap capacitance up to that crossing, the pi model of the spine with its taps, the effective capacitance and the driver model there.

| spine | input (ns) | edge | crossing | tap C (fF) | C near (fF) | R (ohm) | C far (fF) | Ceff (fF) | ramp start (ps) | ramp (ps) | driver R (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | low | 1.647 | 2.55 | 36.6 | 20.35 | 22.74 | 76.8 | 67.1 | 951 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | middle | 1.701 | 2.59 | 36.6 | 20.75 | 22.92 | 76.7 | 67.4 | 950 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | high | 1.747 | 2.62 | 36.6 | 21.09 | 23.54 | 76.5 | 68.4 | 945 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | low | 1.470 | 2.43 | 36.5 | 19.05 | 21.25 | 110.2 | 63.4 | 610 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | middle | 1.557 | 2.49 | 36.6 | 19.69 | 21.76 | 110.2 | 64.0 | 606 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | high | 1.631 | 2.54 | 36.6 | 20.23 | 22.52 | 110.2 | 64.9 | 601 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | low | 1.645 | 2.55 | 36.6 | 20.34 | 22.73 | 151.7 | 78.0 | 981 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | middle | 1.703 | 2.59 | 36.6 | 20.76 | 22.99 | 151.6 | 78.4 | 979 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | high | 1.760 | 2.63 | 36.7 | 21.18 | 23.65 | 151.5 | 79.4 | 973 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | low | 1.472 | 2.43 | 36.5 | 19.07 | 21.27 | 225.5 | 69.1 | 627 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | middle | 1.558 | 2.49 | 36.6 | 19.70 | 21.81 | 225.6 | 69.6 | 622 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | high | 1.634 | 2.54 | 36.6 | 20.25 | 22.55 | 225.6 | 70.5 | 617 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | rise | low | 1.684 | 29.19 | 253.0 | 158.19 | 174.83 | 2.2 | 329.3 | 694 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | rise | middle | 1.791 | 30.23 | 253.0 | 163.99 | 159.69 | 10.5 | 302.3 | 696 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | rise | high | 2.263 | 34.84 | 253.1 | 189.58 | 209.20 | -16.8 | 390.7 | 687 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | fall | low | 1.495 | 27.35 | 252.9 | 147.95 | 154.37 | 86.1 | 216.8 | 397 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | fall | middle | 1.580 | 28.18 | 252.9 | 152.56 | 135.32 | 91.4 | 194.2 | 400 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | fall | high | 1.746 | 29.80 | 253.0 | 161.57 | 168.40 | 82.1 | 233.6 | 395 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | rise | low | 1.687 | 29.22 | 253.0 | 158.36 | 175.03 | 83.5 | 331.1 | 694 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | rise | middle | 1.792 | 30.24 | 253.0 | 164.05 | 159.90 | 91.8 | 304.3 | 696 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | rise | high | 2.264 | 34.85 | 253.1 | 189.64 | 209.27 | 64.9 | 391.8 | 687 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | fall | low | 1.496 | 27.36 | 252.9 | 148.01 | 154.44 | 204.8 | 218.5 | 397 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | fall | middle | 1.581 | 28.18 | 252.9 | 152.58 | 135.66 | 209.8 | 196.5 | 400 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | fall | high | 1.747 | 29.80 | 253.0 | 161.59 | 168.43 | 200.8 | 235.1 | 395 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | low | 1.649 | 4.02 | 32.9 | 23.61 | 27.46 | 75.2 | 74.7 | 914 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | middle | 1.704 | 4.07 | 32.9 | 24.00 | 27.63 | 75.2 | 75.0 | 913 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | high | 1.762 | 4.13 | 32.9 | 24.41 | 28.36 | 74.9 | 76.2 | 907 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | low | 1.472 | 3.86 | 32.8 | 22.36 | 25.96 | 110.1 | 68.9 | 579 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | middle | 1.559 | 3.94 | 32.8 | 22.97 | 26.44 | 110.1 | 69.5 | 576 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | high | 1.634 | 4.01 | 32.9 | 23.51 | 27.25 | 110.1 | 70.4 | 571 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | low | 1.651 | 4.03 | 32.9 | 23.62 | 27.48 | 150.7 | 85.0 | 938 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | middle | 1.707 | 4.08 | 32.9 | 24.02 | 27.70 | 150.7 | 85.4 | 936 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | high | 1.774 | 4.14 | 32.9 | 24.50 | 28.46 | 150.5 | 86.5 | 929 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | low | 1.473 | 3.86 | 32.8 | 22.37 | 25.98 | 225.7 | 74.3 | 593 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | middle | 1.560 | 3.94 | 32.8 | 22.98 | 26.48 | 225.7 | 74.8 | 590 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | high | 1.637 | 4.01 | 32.9 | 23.52 | 27.27 | 225.8 | 75.7 | 584 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | low | 1.647 | 1.05 | 13.4 | 21.85 | 22.84 | 76.8 | 67.3 | 950 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | middle | 1.701 | 1.06 | 13.4 | 22.28 | 23.16 | 76.7 | 67.8 | 948 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | high | 1.746 | 1.06 | 13.4 | 22.64 | 23.63 | 76.5 | 68.6 | 944 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | low | 1.469 | 1.03 | 13.3 | 20.45 | 21.38 | 110.2 | 63.6 | 608 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | middle | 1.557 | 1.04 | 13.4 | 21.14 | 22.00 | 110.2 | 64.3 | 604 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | high | 1.631 | 1.05 | 13.4 | 21.73 | 22.67 | 110.2 | 65.1 | 600 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | low | 1.649 | 1.05 | 13.4 | 21.87 | 22.85 | 151.6 | 78.2 | 980 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | middle | 1.704 | 1.06 | 13.4 | 22.30 | 23.21 | 151.6 | 78.7 | 977 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | high | 1.761 | 1.07 | 13.4 | 22.75 | 23.75 | 151.5 | 79.5 | 972 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | low | 1.472 | 1.03 | 13.3 | 20.48 | 21.41 | 225.5 | 69.2 | 625 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | middle | 1.559 | 1.04 | 13.4 | 21.16 | 22.03 | 225.6 | 69.9 | 621 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | high | 1.634 | 1.05 | 13.4 | 21.75 | 22.69 | 225.6 | 70.6 | 616 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | low | 1.644 | 0.82 | 16.9 | 20.95 | 21.69 | 77.2 | 65.4 | 959 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | middle | 1.699 | 0.83 | 16.9 | 21.39 | 22.01 | 77.1 | 65.9 | 957 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | high | 1.743 | 0.83 | 16.9 | 21.73 | 22.48 | 76.9 | 66.7 | 953 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | low | 1.465 | 0.81 | 16.9 | 19.54 | 20.23 | 110.0 | 62.2 | 630 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | middle | 1.555 | 0.82 | 16.9 | 20.25 | 20.85 | 110.1 | 62.9 | 618 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | high | 1.629 | 0.82 | 16.9 | 20.83 | 21.53 | 110.2 | 63.8 | 607 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | low | 1.644 | 0.82 | 16.9 | 20.95 | 21.70 | 151.9 | 76.5 | 991 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | middle | 1.702 | 0.83 | 16.9 | 21.41 | 22.05 | 151.8 | 77.0 | 988 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | high | 1.756 | 0.83 | 16.9 | 21.84 | 22.59 | 151.7 | 77.8 | 983 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | low | 1.471 | 0.81 | 16.9 | 19.58 | 20.28 | 225.3 | 67.9 | 649 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | middle | 1.558 | 0.82 | 16.9 | 20.27 | 20.89 | 225.4 | 68.6 | 635 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | high | 1.633 | 0.82 | 16.9 | 20.86 | 21.56 | 225.5 | 69.4 | 624 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | low | 1.666 | 2.56 | 36.6 | 20.48 | 22.99 | 26.5 | 179.1 | 2901 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | middle | 1.741 | 2.61 | 36.6 | 21.03 | 23.48 | 25.4 | 182.7 | 2897 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | high | 1.967 | 2.77 | 36.7 | 22.68 | 25.38 | 21.3 | 196.2 | 2882 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | low | 1.479 | 2.44 | 36.5 | 19.11 | 21.41 | 108.1 | 100.9 | 1124 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | middle | 1.566 | 2.49 | 36.6 | 19.75 | 21.98 | 107.9 | 102.5 | 1119 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | high | 1.653 | 2.55 | 36.6 | 20.39 | 22.79 | 107.6 | 104.8 | 1113 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | low | 1.669 | 2.56 | 36.6 | 20.50 | 23.01 | 93.2 | 182.5 | 2905 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | middle | 1.742 | 2.61 | 36.6 | 21.04 | 23.50 | 92.2 | 185.9 | 2900 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | high | 1.970 | 2.77 | 36.7 | 22.71 | 25.41 | 88.2 | 199.4 | 2884 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | low | 1.478 | 2.44 | 36.5 | 19.10 | 21.41 | 223.9 | 105.2 | 1134 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | middle | 1.566 | 2.49 | 36.6 | 19.75 | 21.99 | 223.8 | 106.8 | 1128 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | high | 1.655 | 2.56 | 36.6 | 20.40 | 22.81 | 223.5 | 109.1 | 1122 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | rise | low | 1.711 | 29.45 | 253.0 | 159.64 | 185.83 | -336.7 | 1346.4 | 2642 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | rise | middle | 1.916 | 31.45 | 253.0 | 170.75 | 193.05 | -352.8 | 1398.2 | 2641 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | rise | high | 2.329 | 35.49 | 253.1 | 193.19 | 224.72 | -423.8 | 1625.3 | 2637 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | fall | low | 1.502 | 27.41 | 252.9 | 148.31 | 167.02 | 8.9 | 536.2 | 935 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | fall | middle | 1.588 | 28.25 | 252.9 | 152.99 | 161.63 | 13.1 | 519.6 | 936 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | fall | high | 1.900 | 31.29 | 253.0 | 169.88 | 191.16 | -10.0 | 610.7 | 932 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | rise | low | 1.711 | 29.45 | 253.0 | 159.64 | 185.83 | -267.6 | 1346.6 | 2642 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | rise | middle | 1.916 | 31.45 | 253.0 | 170.75 | 193.05 | -283.7 | 1398.3 | 2641 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | rise | high | 2.329 | 35.49 | 253.1 | 193.19 | 224.72 | -354.7 | 1625.4 | 2637 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | fall | low | 1.502 | 27.41 | 252.9 | 148.30 | 167.01 | 127.8 | 536.5 | 935 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | fall | middle | 1.588 | 28.25 | 252.9 | 152.99 | 161.64 | 131.9 | 520.0 | 936 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | fall | high | 1.900 | 31.29 | 253.0 | 169.87 | 191.15 | 109.0 | 610.8 | 932 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | low | 1.672 | 4.05 | 32.9 | 23.81 | 27.80 | 16.0 | 213.5 | 2862 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | middle | 1.750 | 4.12 | 32.9 | 24.36 | 28.33 | 14.9 | 217.2 | 2857 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | high | 2.019 | 4.37 | 33.0 | 26.26 | 30.57 | 10.0 | 233.3 | 2839 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | low | 1.479 | 3.87 | 32.8 | 22.44 | 26.17 | 106.3 | 114.4 | 1091 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | middle | 1.567 | 3.96 | 32.8 | 23.06 | 26.74 | 106.0 | 116.0 | 1087 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | high | 1.660 | 4.04 | 32.9 | 23.72 | 27.61 | 105.7 | 118.5 | 1081 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | low | 1.673 | 4.05 | 32.9 | 23.81 | 27.81 | 83.1 | 216.2 | 2864 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | middle | 1.751 | 4.12 | 32.9 | 24.37 | 28.33 | 82.0 | 219.9 | 2860 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | high | 2.021 | 4.37 | 33.0 | 26.28 | 30.59 | 77.2 | 235.7 | 2840 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | low | 1.482 | 3.88 | 32.8 | 22.46 | 26.20 | 222.4 | 118.4 | 1098 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | middle | 1.568 | 3.96 | 32.8 | 23.07 | 26.75 | 222.3 | 119.9 | 1094 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | high | 1.662 | 4.04 | 32.9 | 23.74 | 27.63 | 222.0 | 122.4 | 1088 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | low | 1.668 | 1.05 | 13.4 | 21.99 | 23.01 | 26.4 | 179.3 | 2901 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | middle | 1.741 | 1.06 | 13.4 | 22.56 | 23.56 | 25.3 | 183.2 | 2897 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | high | 1.966 | 1.09 | 13.4 | 24.33 | 25.39 | 21.3 | 196.3 | 2882 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | low | 1.479 | 1.02 | 13.3 | 20.50 | 21.47 | 108.1 | 101.0 | 1123 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | middle | 1.566 | 1.04 | 13.4 | 21.18 | 22.11 | 107.9 | 102.9 | 1118 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | high | 1.653 | 1.05 | 13.4 | 21.87 | 22.86 | 107.6 | 105.0 | 1113 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | low | 1.669 | 1.05 | 13.4 | 21.99 | 23.02 | 93.2 | 182.6 | 2904 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | middle | 1.742 | 1.06 | 13.4 | 22.57 | 23.56 | 92.1 | 186.4 | 2900 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | high | 1.969 | 1.09 | 13.4 | 24.36 | 25.42 | 88.1 | 199.5 | 2884 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | low | 1.478 | 1.02 | 13.3 | 20.49 | 21.46 | 223.9 | 105.3 | 1133 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | middle | 1.566 | 1.04 | 13.4 | 21.18 | 22.11 | 223.7 | 107.1 | 1127 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | high | 1.655 | 1.05 | 13.4 | 21.88 | 22.87 | 223.5 | 109.2 | 1122 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | low | 1.664 | 0.82 | 16.9 | 21.07 | 21.86 | 29.0 | 171.1 | 2911 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | middle | 1.738 | 0.83 | 16.9 | 21.65 | 22.40 | 27.8 | 175.0 | 2906 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | high | 1.953 | 0.85 | 17.0 | 23.35 | 24.17 | 23.9 | 187.6 | 2892 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | low | 1.477 | 0.81 | 16.9 | 19.58 | 20.32 | 108.3 | 97.7 | 1147 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | middle | 1.565 | 0.81 | 16.9 | 20.28 | 20.96 | 108.2 | 99.6 | 1133 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | high | 1.651 | 0.82 | 16.9 | 20.96 | 21.71 | 108.0 | 101.7 | 1120 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | low | 1.668 | 0.82 | 16.9 | 21.10 | 21.89 | 95.6 | 174.7 | 2914 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | middle | 1.740 | 0.83 | 16.9 | 21.67 | 22.42 | 94.5 | 178.4 | 2910 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | high | 1.957 | 0.85 | 17.0 | 23.38 | 24.20 | 90.7 | 190.9 | 2894 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | low | 1.479 | 0.81 | 16.9 | 19.60 | 20.34 | 224.0 | 102.2 | 1159 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | middle | 1.566 | 0.81 | 16.9 | 20.29 | 20.98 | 224.0 | 104.0 | 1144 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | high | 1.653 | 0.82 | 16.9 | 20.98 | 21.73 | 223.9 | 106.1 | 1130 |

## 3 Misses

No point misses.
