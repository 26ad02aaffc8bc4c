# Driver and pi models against the transistor netlist at tt

Made by `udspine check playback --corner tt` at commit 64dc39dbc307.

Each point drives one extracted spine, as written by `udspine check extraction`, from its driver cell at an input slew off the driver fit's grid (0.065, 0.33 ns). The reference runs the driver's C-extracted netlist into the full network with every tap cell's netlist. The model runs the driver's ramp behind its resistance, at the effective capacitance of the pi model, into that pi model in ngspice. Each tap is taken as the single pole that gives its D2M delay, or its two-moment slew, from the network's transfer moments, driven by a ramp of the driver pin's slew from the driver pin's delay. The taps load the pi model with their pin capacitance up to the middle crossing for delay and between the slew thresholds for slew, each taken at the far tap's slew. Compared are the 50% delay from the input and the 20-80% slew, rising and falling, at the driver pin and every tap. The limit is 5% or 2 ps, whichever is larger, on the worst point.

## 1 Worst error per driver, layer and tap count

The table below gives the worst delay and slew error of each group, as a share of the reference.

| driver | layer | taps | points | worst delay error (%) | at | worst slew error (%) | at | result |
|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | met2 | 8 | 72 | -0.50 | tap1 rise, 0.33 ns | -1.54 | tap8 fall, 0.33 ns | pass |
| clkbuf_8 | met2 | 64 | 520 | -3.42 | tap12 fall, 0.065 ns | +14.72 | driver fall, 0.33 ns | miss |
| clkbuf_8 | met1 | 8 | 72 | -0.53 | tap2 rise, 0.33 ns | -1.60 | tap8 fall, 0.065 ns | pass |
| clkbuf_8 | met3 | 8 | 72 | -0.49 | tap1 rise, 0.33 ns | -1.34 | tap8 fall, 0.33 ns | pass |
| clkbuf_8 | met4 | 8 | 72 | -0.48 | tap1 rise, 0.33 ns | -1.27 | tap8 fall, 0.33 ns | pass |
| buf_2 | met2 | 8 | 72 | -0.39 | tap1 fall, 0.33 ns | -4.44 | tap8 rise, 0.065 ns | pass |
| buf_2 | met2 | 64 | 520 | +1.37 | driver rise, 0.065 ns | +6.37 | driver fall, 0.33 ns | miss |
| buf_2 | met1 | 8 | 72 | -0.43 | tap2 fall, 0.33 ns | -4.26 | tap8 rise, 0.065 ns | pass |
| buf_2 | met3 | 8 | 72 | -0.39 | tap1 fall, 0.33 ns | -4.46 | tap8 rise, 0.33 ns | pass |
| buf_2 | met4 | 8 | 72 | -0.41 | tap1 fall, 0.33 ns | -4.48 | tap8 rise, 0.33 ns | pass |

## 2 Models used

The table below gives, for each point and edge, the pi model of the spine with its taps for delay, its effective capacitance and the driver model there.

| spine | input (ns) | edge | C near (fF) | R (ohm) | C far (fF) | Ceff (fF) | ramp start (ps) | ramp (ps) | driver R (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | 2.58 | 36.6 | 20.67 | 22.83 | 77.1 | 66.2 | 959 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | 2.48 | 36.6 | 19.57 | 21.64 | 110.0 | 63.5 | 622 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | 2.58 | 36.6 | 20.69 | 22.90 | 151.9 | 78.3 | 959 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | 2.48 | 36.6 | 19.58 | 21.68 | 225.6 | 69.4 | 622 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | rise | 30.02 | 253.0 | 162.83 | 155.84 | 73.5 | 147.8 | 959 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.065 | fall | 28.03 | 252.9 | 151.73 | 126.59 | 115.2 | 113.1 | 622 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | rise | 30.03 | 253.0 | 162.83 | 155.85 | 153.6 | 151.6 | 959 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | 0.33 | fall | 28.03 | 252.9 | 151.73 | 126.80 | 232.5 | 116.7 | 622 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | 4.06 | 32.9 | 23.92 | 27.52 | 76.6 | 70.1 | 959 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | 3.93 | 32.8 | 22.86 | 26.30 | 109.9 | 67.1 | 622 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | 4.07 | 32.9 | 23.94 | 27.59 | 151.6 | 81.9 | 959 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | 3.93 | 32.8 | 22.86 | 26.35 | 225.6 | 73.0 | 622 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | 1.06 | 13.4 | 22.19 | 23.07 | 77.1 | 66.4 | 959 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | 1.04 | 13.3 | 21.02 | 21.88 | 110.0 | 63.7 | 622 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | 1.06 | 13.4 | 22.21 | 23.11 | 151.9 | 78.5 | 959 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | 1.04 | 13.3 | 21.03 | 21.90 | 225.6 | 69.6 | 622 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | rise | 0.83 | 16.9 | 21.31 | 21.92 | 77.2 | 65.5 | 959 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.065 | fall | 0.82 | 16.9 | 20.13 | 20.74 | 110.1 | 62.6 | 622 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | rise | 0.83 | 16.9 | 21.33 | 21.97 | 151.9 | 77.6 | 959 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | 0.33 | fall | 0.82 | 16.9 | 20.14 | 20.76 | 225.6 | 68.6 | 622 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | 2.60 | 36.6 | 20.92 | 23.34 | 53.8 | 111.2 | 3808 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | 2.48 | 36.6 | 19.63 | 21.83 | 108.7 | 87.2 | 1544 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | 2.60 | 36.6 | 20.92 | 23.35 | 119.0 | 116.9 | 3808 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | 2.48 | 36.6 | 19.63 | 21.84 | 223.8 | 92.9 | 1544 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | rise | 30.99 | 253.0 | 168.20 | 189.69 | 58.1 | 441.2 | 3808 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.065 | fall | 28.10 | 252.9 | 152.12 | 158.82 | 140.0 | 185.7 | 1544 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | rise | 30.99 | 253.0 | 168.20 | 189.69 | 126.9 | 441.7 | 3808 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | 0.33 | fall | 28.10 | 252.9 | 152.12 | 158.82 | 258.3 | 187.0 | 1544 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | 4.11 | 32.9 | 24.24 | 28.17 | 52.5 | 123.8 | 3808 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | 3.94 | 32.8 | 22.95 | 26.58 | 109.4 | 92.6 | 1544 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | 4.11 | 32.9 | 24.24 | 28.17 | 118.2 | 128.7 | 3808 |
| met1_w0p14_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | 3.94 | 32.8 | 22.96 | 26.59 | 224.7 | 98.0 | 1544 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | 1.06 | 13.4 | 22.44 | 23.42 | 53.7 | 111.4 | 3808 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | 1.03 | 13.4 | 21.05 | 21.97 | 108.7 | 87.4 | 1544 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | 1.06 | 13.4 | 22.44 | 23.43 | 118.9 | 117.1 | 3808 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | 1.03 | 13.4 | 21.06 | 21.98 | 223.8 | 93.0 | 1544 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | rise | 0.83 | 16.9 | 21.54 | 22.28 | 54.0 | 108.4 | 3808 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.065 | fall | 0.81 | 16.9 | 20.16 | 20.83 | 108.7 | 85.7 | 1544 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | rise | 0.83 | 16.9 | 21.54 | 22.28 | 119.1 | 114.3 | 3808 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_buf_2_l10 | 0.33 | fall | 0.81 | 16.9 | 20.16 | 20.84 | 223.7 | 91.5 | 1544 |

## 3 Misses

The drivers and spines below miss; later stages leave them out.

| driver and spine | worst error |
|---|---|
| clkbuf_8:met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | +14.7% (+26.3 ps) at driver slew fall, 0.33 ns input |
| buf_2:met2_w0p14_dfrtp_1_CLK_t64_n0_buf_2_l10 | +6.4% (+28.2 ps) at driver slew fall, 0.33 ns input |
