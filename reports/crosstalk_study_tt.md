# Crosstalk: hand ladders against coupled runs at tt

Made by `udspine study crosstalk --corner tt` at commit 07b7209f9c97.

Each spine is extracted as by `udspine check extraction` and run in ngspice from its clkbuf_8 driver, with the tap cells' C-extracted netlists at the taps, while both neighbours are driven from their own drivers in the same direction, held low, or in the opposite direction. Each neighbour is loaded with the tap pin capacitance at each tap, so that it switches at the spine's rate. The hand model's pi ladder (2 sections a segment) with Miller factors 0, 1, 2 is run with the same driver and tap cells. The input slew is 100 ps. Compared are the 50% delay from the driver's input and the 20-80% slew, rising and falling, at the driver pin and every tap. The limit is 10% worst per Miller factor.

## 1 Spines

The table below lists the spines run, with the transients that were simulated rather than read from the cache.

| spine | points | transients | simulated in this run |
|---|---|---|---|
| met2_w0p14_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | 780 | 4 | 4 |
| met3_w0p3_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | 780 | 4 | 4 |
| met4_w0p3_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | 780 | 4 | 4 |

## 2 Worst error per Miller factor

The table below gives the worst error of each Miller factor, with the histogram and the CSV it was drawn from.

| M | points | worst error (%) | spine | node | figure | histogram | data |
|---|---|---|---|---|---|---|---|
| 0 | 780 | -9.86 | met2_w0p14_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | driver | slew fall | crosstalk_study_tt_m0.png | crosstalk_study_tt_m0.csv |
| 1 | 780 | -3.44 | met2_w0p14_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | tap64 | slew fall | crosstalk_study_tt_m1.png | crosstalk_study_tt_m1.csv |
| 2 | 780 | -20.54 | met2_w0p14_dfrtp_1_CLK_t64_n2_clkbuf_8_l10 | driver | delay rise | crosstalk_study_tt_m2.png | crosstalk_study_tt_m2.csv |

## 3 Misses

The Miller factors below miss.

| M | reason | pending row |
|---|---|---|
| m2 | worst -20.5% at driver (delay) | yes |
