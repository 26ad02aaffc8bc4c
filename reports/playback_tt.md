# Driver and pi models against the transistor netlist at tt

Made by `udspine check playback --corner tt` at commit 3bd6d3e7778c.

Each point drives one extracted spine, as written by `udspine check extraction`, from its driver cell at an input slew off the driver fit's grid (0.065, 0.33 ns). The reference runs the driver's C-extracted netlist into the full network with every tap cell's netlist. The model runs the driver's ramp behind its resistance, at the effective capacitance of the pi model, into that pi model in ngspice. Each tap is taken as the two-pole transfer of its first two transfer moments from the driver pin, driven by the model's driver pin waveform; its delay is added to the pin's and its slew scaled by the pin's. The driver's resistance is the time constant of its output's tail over the node's capacitance. The taps load the pi model with their pin capacitance up to the middle crossing for delay and between the slew thresholds for slew, each taken at the far tap's slew. Compared are the 50% delay from the input and the 20-80% slew, rising and falling, at the driver pin and every tap. The limit is 5% or 2 ps, whichever is larger, on the worst point.

## 1 Worst error per driver, layer and tap count

The table below gives the worst delay and slew error of each group, as a share of the reference.

| driver | layer | taps | points | worst delay error (%) | at | worst slew error (%) | at | result |
|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | met2 | 8 | 72 | -0.42 | tap8 fall, 0.33 ns | -1.23 | tap8 fall, 0.065 ns | pass |
| clkbuf_8 | met2 | 64 | 520 | +1.63 | driver rise, 0.065 ns | -11.42 | tap21 rise, 0.065 ns | miss |
| clkbuf_8 | met1 | 8 | 72 | -0.37 | tap8 fall, 0.33 ns | -0.71 | tap8 fall, 0.065 ns | pass |
| clkbuf_8 | met3 | 8 | 72 | -0.43 | tap8 fall, 0.33 ns | -0.99 | tap8 fall, 0.065 ns | pass |
| clkbuf_8 | met4 | 8 | 72 | -0.44 | tap8 rise, 0.33 ns | -1.18 | tap8 fall, 0.065 ns | pass |
| buf_2 | met2 | 8 | 72 | -0.36 | tap8 fall, 0.33 ns | -4.56 | tap8 rise, 0.065 ns | pass |
| buf_2 | met2 | 64 | 520 | -1.28 | tap64 rise, 0.33 ns | -10.35 | tap64 fall, 0.065 ns | miss |
| buf_2 | met1 | 8 | 72 | -0.35 | tap8 fall, 0.33 ns | -4.29 | tap8 rise, 0.065 ns | pass |
| buf_2 | met3 | 8 | 72 | -0.38 | tap8 fall, 0.33 ns | -4.34 | tap8 rise, 0.065 ns | pass |
| buf_2 | met4 | 8 | 72 | -0.37 | tap8 fall, 0.33 ns | -4.47 | tap8 rise, 0.065 ns | pass |

## 2 Models used

The table below gives, for each point and edge, the pi model of the spine with its taps for delay, its effective capacitance and the driver model there.

| spine | input (ns) | edge | C near (fF) | R (ohm) | C far (fF) | Ceff (fF) | ramp start (ps) | ramp (ps) | driver R (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | 2.58 | 36.6 | 20.67 | 22.83 | 76.8 | 67.3 | 950 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | 2.48 | 36.6 | 19.57 | 21.64 | 110.2 | 63.9 | 607 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | 2.58 | 36.6 | 20.69 | 22.91 | 151.6 | 78.3 | 980 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | 2.48 | 36.6 | 19.58 | 21.68 | 225.5 | 69.5 | 623 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | rise | 29.98 | 253.0 | 162.56 | 158.33 | 11.3 | 299.8 | 697 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | fall | 28.01 | 252.9 | 151.66 | 134.57 | 91.5 | 193.4 | 401 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | rise | 29.98 | 253.0 | 162.57 | 158.48 | 92.5 | 301.8 | 697 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | fall | 28.01 | 252.9 | 151.66 | 134.91 | 210.0 | 195.6 | 401 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | 4.06 | 32.9 | 23.92 | 27.54 | 75.2 | 74.9 | 914 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | 3.93 | 32.8 | 22.86 | 26.31 | 110.1 | 69.3 | 577 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | 4.07 | 32.9 | 23.94 | 27.61 | 150.7 | 85.2 | 937 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | 3.93 | 32.8 | 22.87 | 26.35 | 225.7 | 74.7 | 591 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | 1.06 | 13.4 | 22.19 | 23.07 | 76.7 | 67.7 | 949 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | 1.04 | 13.3 | 21.02 | 21.88 | 110.2 | 64.2 | 605 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | 1.06 | 13.4 | 22.21 | 23.12 | 151.6 | 78.6 | 978 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | 1.04 | 13.3 | 21.03 | 21.90 | 225.6 | 69.8 | 622 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | 0.83 | 16.9 | 21.31 | 21.93 | 77.1 | 65.8 | 958 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | 0.82 | 16.9 | 20.13 | 20.74 | 110.1 | 62.8 | 620 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | 0.83 | 16.9 | 21.33 | 21.98 | 151.8 | 76.9 | 988 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | 0.82 | 16.9 | 20.14 | 20.76 | 225.4 | 68.5 | 638 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | 2.60 | 36.6 | 20.92 | 23.36 | 25.7 | 181.8 | 2898 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | 2.48 | 36.6 | 19.63 | 21.85 | 108.0 | 102.1 | 1120 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | 2.60 | 36.6 | 20.92 | 23.37 | 92.5 | 185.0 | 2901 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | 2.48 | 36.6 | 19.63 | 21.86 | 223.8 | 106.4 | 1129 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | rise | 30.96 | 253.0 | 168.01 | 189.95 | -345.9 | 1376.0 | 2642 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | fall | 28.09 | 252.9 | 152.07 | 160.67 | 13.8 | 516.7 | 936 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | rise | 30.96 | 253.0 | 168.01 | 189.95 | -276.8 | 1376.1 | 2641 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | fall | 28.09 | 252.9 | 152.08 | 160.69 | 132.7 | 517.1 | 937 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | 4.11 | 32.9 | 24.24 | 28.19 | 15.2 | 216.3 | 2859 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | 3.94 | 32.8 | 22.95 | 26.61 | 106.1 | 115.7 | 1088 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | 4.11 | 32.9 | 24.24 | 28.19 | 82.3 | 218.9 | 2861 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | 3.94 | 32.8 | 22.96 | 26.63 | 222.3 | 119.6 | 1095 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | 1.06 | 13.4 | 22.44 | 23.43 | 25.5 | 182.3 | 2898 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | 1.03 | 13.4 | 21.05 | 21.98 | 107.9 | 102.5 | 1119 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | 1.06 | 13.4 | 22.44 | 23.44 | 92.3 | 185.5 | 2901 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | 1.03 | 13.4 | 21.06 | 21.99 | 223.8 | 106.8 | 1128 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | 0.83 | 16.9 | 21.54 | 22.29 | 28.0 | 174.1 | 2907 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | 0.81 | 16.9 | 20.16 | 20.84 | 108.2 | 99.2 | 1136 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | 0.83 | 16.9 | 21.54 | 22.29 | 94.7 | 177.5 | 2911 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | 0.81 | 16.9 | 20.16 | 20.85 | 224.0 | 103.6 | 1147 |

## 3 Misses

The drivers and spines below miss; later stages leave them out.

| driver and spine | worst error |
|---|---|
| clkbuf_8:met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | -11.3% (-39.7 ps) at tap22 slew rise, 0.33 ns input |
| buf_2:met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | -10.3% (-49.2 ps) at tap64 slew fall, 0.33 ns input |
