# Spine extraction against the hand model at tt

Made by `udspine check extraction --corner tt` at commit 07b7209f9c97.

Each layout is one spine row drawn by a generated Magic script: the driver (clkbuf_8, lead 10 um), the tap cells at their LEF pitch, a via stack down to each pin, and the two neighbours at minimum spacing where the spine has them. It is flattened and extracted with style ngspice() and extresist. The network is cut at the labels on the via stacks, which Magic places on top of each stack's lowest contact. Resistance is taken from the driver node to the far tap node by nodal analysis. Capacitance is the spine's total, with coupling at a Miller factor of 1: the whole net's, less the pin capacitance of each cell's own C-extracted netlist. The limits are 5% on resistance and 10% on capacitance (Lecture 9, "Wire extraction").

## 1 Nets

The table below gives each net's figures, Magic's and the hand model's, and the hand model's error.

| layout | net | R Magic (ohm) | R hand (ohm) | R error (%) | C Magic (fF) | C hand (fF) | C error (%) | in-cell R (ohm) | result |
|---|---|---|---|---|---|---|---|---|---|
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | driver | 65.58 | 65.58 | -0.00 | 14.443 | 14.115 | -2.27 | 460 to 460 | pass |
| met1_w0p14_dfrtp_1_CLK_t8_n2_clkbuf_8_l10 | | | | | | | | | refused |
| met1_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | driver | 519.63 | 519.63 | -0.00 | 122.807 | 120.252 | -2.08 | 460 to 460 | pass |
| met1_w0p14_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | | | | | | | | | refused |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | driver | 74.57 | 74.57 | +0.00 | 9.729 | 9.218 | -5.25 | 459 to 459 | pass |
| met2_w0p14_dfrtp_1_CLK_t8_n2_clkbuf_8_l10 | driver | 74.57 | 74.57 | +0.00 | 20.227 | 19.527 | -3.46 | 459 to 459 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | driver | 528.57 | 528.57 | +0.00 | 79.605 | 75.787 | -4.80 | 459 to 459 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | driver | 528.57 | 528.57 | +0.00 | 161.315 | 156.239 | -3.15 | 459 to 459 | pass |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | driver | 27.48 | 27.48 | +0.00 | 9.729 | 9.130 | -6.16 | 459 to 459 | pass |
| met3_w0p3_dfrtp_1_CLK_t8_n2_clkbuf_8_l10 | driver | 27.48 | 27.48 | +0.00 | 18.818 | 18.180 | -3.39 | 459 to 459 | pass |
| met3_w0p3_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | driver | 108.19 | 108.19 | +0.00 | 77.950 | 73.629 | -5.54 | 459 to 459 | pass |
| met3_w0p3_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | driver | 108.19 | 108.19 | +0.00 | 148.888 | 144.409 | -3.01 | 459 to 459 | pass |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | driver | 34.27 | 34.27 | +0.00 | 8.622 | 7.846 | -9.00 | 459 to 459 | pass |
| met4_w0p3_dfrtp_1_CLK_t8_n2_clkbuf_8_l10 | driver | 34.27 | 34.27 | +0.00 | 19.152 | 18.311 | -4.39 | 459 to 459 | pass |
| met4_w0p3_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | driver | 114.81 | 114.81 | +0.00 | 67.718 | 61.931 | -8.55 | 459 to 459 | pass |
| met4_w0p3_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | driver | 114.81 | 114.81 | +0.00 | 150.750 | 144.508 | -4.14 | 459 to 459 | pass |
| met2_w0p14_dfrtp_4_CLK_t16_n0_clkbuf_8_l10 | driver | 157.91 | 157.91 | -0.00 | 21.708 | 20.815 | -4.12 | 459 to 459 | pass |
| met2_w0p14_dfstp_2_CLK_t16_n0_clkbuf_8_l10 | driver | 145.59 | 145.59 | -0.00 | 19.487 | 18.308 | -6.05 | 435 to 435 | pass |
| met2_w0p14_dfbbp_1_CLK_t16_n0_clkbuf_8_l10 | driver | 176.39 | 176.39 | +0.00 | 24.225 | 23.110 | -4.60 | 433 to 433 | pass |
| met2_w0p14_dlrtp_1_GATE_t16_n0_clkbuf_8_l10 | driver | 96.30 | 96.30 | +0.00 | 12.545 | 11.593 | -7.59 | 436 to 436 | pass |
| met2_w0p14_dlclkp_4_CLK_t16_n0_clkbuf_8_l10 | driver | 116.45 | 116.45 | +0.00 | 12.712 | 12.135 | -4.54 | 431 to 431 | pass |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | driver | 74.57 | 74.57 | +0.00 | 12.865 | 12.218 | -5.03 | 459 to 459 | pass |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | reset_b_driver | 78.89 | 78.89 | -0.00 | 12.650 | 11.946 | -5.57 | 579 to 579 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | driver | 528.12 | 528.12 | +0.00 | 103.398 | 98.976 | -4.28 | 459 to 459 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | reset_b_driver | 532.99 | 532.99 | +0.00 | 93.490 | 90.625 | -3.06 | 579 to 579 | pass |

## 2 Worst per layer

The table below gives the worst error of each figure over the nets of each layer.

| layer | nets | worst R error (%) | net | worst C error (%) | net |
|---|---|---|---|---|---|
| met1 | 2 | -0.00 | met1_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | -2.27 | met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 |
| met2 | 13 | +0.00 | met2_w0p14_dfbbp_1_CLK_t16_n0_clkbuf_8_l10 | -7.59 | met2_w0p14_dlrtp_1_GATE_t16_n0_clkbuf_8_l10 |
| met3 | 4 | +0.00 | met3_w0p3_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | -6.16 | met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 |
| met4 | 4 | +0.00 | met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | -9.00 | met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 |

## 3 Clock and async pair

Each pair holds dfrtp_1's CLK spine, driven by clkbuf_8, and its RESET_B spine beside it, driven by buf_2 at 8 taps and by clkbuf_8 at 64 taps. The RESET_B driver stands left of the CLK driver. The CLK lead is 10 um at 8 taps and 9.5 um at 64 taps.

The table below gives the coupling between the two spines of each pair, Magic's against the hand model's sidewall term over their common run, less what the cells' netlists hold between the two pins.

| layout | net | coupling Magic (fF) | coupling hand (fF) | error (%) |
|---|---|---|---|---|
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | driver | 6.553 | 6.098 | -6.93 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | reset_b_driver | 6.553 | 6.098 | -6.93 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | driver | 51.606 | 48.287 | -6.43 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | reset_b_driver | 51.606 | 48.287 | -6.43 |

The table below gives each spine's driver load and far-end 20-80% slew from the hand model, with the coupling to the other spine grounded at a Miller factor of 1, against the driver's max_capacitance and the tap pin's max_transition. A pair with a spine past either limit is refused before it is drawn.

| layout | net | driver | load (fF) | max_capacitance (fF) | far-end slew (ns) | max_transition (ns) |
|---|---|---|---|---|---|---|
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | driver | clkbuf_8 | 28.78 | 909.13 | 0.093 | 1.5 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | reset_b_driver | buf_2 | 42.18 | 315.87 | 0.240 | 1.5 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | driver | clkbuf_8 | 231.51 | 909.13 | 0.336 | 1.5 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | reset_b_driver | clkbuf_8 | 332.50 | 909.13 | 0.471 | 1.5 |

## 4 Cut

The table below checks that the cut loses no capacitance: the spine network's capacitors and the cells' netlist pin capacitance against the whole net. The limit is 0.1%.

| layout | net | whole net (fF) | spine and cells (fF) | difference (%) |
|---|---|---|---|---|
| met1_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | driver | 20.534 | 20.534 | +0.0000 |
| met1_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | driver | 157.163 | 157.163 | -0.0000 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | driver | 15.820 | 15.820 | +0.0000 |
| met2_w0p14_dfrtp_1_CLK_t8_n2_clkbuf_8_l10 | driver | 26.318 | 26.318 | +0.0000 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | driver | 113.962 | 113.962 | +0.0000 |
| met2_w0p14_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | driver | 195.672 | 195.672 | -0.0000 |
| met3_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | driver | 15.820 | 15.820 | +0.0000 |
| met3_w0p3_dfrtp_1_CLK_t8_n2_clkbuf_8_l10 | driver | 24.909 | 24.909 | +0.0000 |
| met3_w0p3_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | driver | 112.307 | 112.307 | +0.0000 |
| met3_w0p3_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | driver | 183.245 | 183.245 | -0.0000 |
| met4_w0p3_dfrtp_1_CLK_t8_n0_clkbuf_8_l10 | driver | 14.713 | 14.713 | +0.0000 |
| met4_w0p3_dfrtp_1_CLK_t8_n2_clkbuf_8_l10 | driver | 25.243 | 25.243 | +0.0000 |
| met4_w0p3_dfrtp_1_CLK_t64_n0_clkbuf_8_l10 | driver | 102.075 | 102.075 | -0.0000 |
| met4_w0p3_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | driver | 185.107 | 185.107 | -0.0000 |
| met2_w0p14_dfrtp_4_CLK_t16_n0_clkbuf_8_l10 | driver | 31.837 | 31.837 | +0.0000 |
| met2_w0p14_dfstp_2_CLK_t16_n0_clkbuf_8_l10 | driver | 29.565 | 29.565 | +0.0000 |
| met2_w0p14_dfbbp_1_CLK_t16_n0_clkbuf_8_l10 | driver | 34.309 | 34.309 | +0.0000 |
| met2_w0p14_dlrtp_1_GATE_t16_n0_clkbuf_8_l10 | driver | 22.083 | 22.083 | +0.0000 |
| met2_w0p14_dlclkp_4_CLK_t16_n0_clkbuf_8_l10 | driver | 41.190 | 41.190 | +0.0000 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | driver | 18.956 | 18.956 | +0.0000 |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | reset_b_driver | 28.150 | 28.150 | +0.0000 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | driver | 137.755 | 137.755 | -0.0000 |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | reset_b_driver | 215.876 | 215.876 | -0.0000 |

## 5 Misses

The layouts below miss and stand on the pending list.

| layout | reason | pending row |
|---|---|---|
| met1_w0p14_dfrtp_1_CLK_t8_n2_clkbuf_8_l10 | refused: met1_w0p14_dfrtp_1_CLK_t8_n2_clkbuf_8_l10: no met1 track over sky130_fd_sc_hd__dfrtp_1 clears its met1 at width 0.14 um with neighbours | yes |
| met1_w0p14_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | refused: met1_w0p14_dfrtp_1_CLK_t64_n2_clkbuf_8_l10: no met1 track over sky130_fd_sc_hd__dfrtp_1 clears its met1 at width 0.14 um with neighbours | yes |
