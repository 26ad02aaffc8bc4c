# Macro-pin constraints of the CI pairs at tt

Made by `udspine check macro --corner tt` at commit d57c55d8c4ed, in 553 s on 2 workers, 664 transients in all.

Each macro is a clock and RESET_B pair of dfrtp_1 rows as the extraction check lays it out: each macro pin drives its own driver cell into the extracted pair network with its mutual capacitors, a dfrtp_1 at every tap, D_NEAR and D_FAR on the first and last tap's D and every other D high. Every tap's Q is probed in every run, and a step passes only when every tap passes. Clock-to-output delays run from the macro clock pin (from the macro RESET_B pin for its pulse), so the 10% allowance of the kit's violation_delay_degrade_pct is of the macro-pin-to-output delay. Recovery and setup pass when each moved Q's delay is within 10% of its undisturbed value; removal and hold when Q stays within 10% of VDD of its rail and the next edge captures, hold over both histories of Q; a pulse width when each moved Q takes its new value within the push-out and then holds its new rail, every other Q holds its rail, worst over the two states.

The direct search bisects on the row to 0.5 ps from a bracket about the model estimate, 2 ps plus the estimate's worst error of the figure measured by `udspine study macro` at the nearest tap count either side, or 32 ps in the study itself (the bracket column), doubled up to 4 times, and a figure of several cases searches the case the estimate binds first and tries the others at its value. The estimate searches one bare dfrtp_1 on each tap that can bind: the D pin's tap, or both ends and every tap where the modelled arrivals turn. Its CLK and RESET_B come from one run of both driver cells' netlists into the pi models of their spines with the mutual capacitance between their far ends, and each tap's waveform by its two-moment transfer. Without the mutual capacitance each pi model grounds it; this differs only where both spines switch within each other's settling, so it is run for recovery and removal. A pulse that does not pass the cell's input threshold at a tap is refused by the estimate as a fail; one that passes it and peaks short of the band of its rail is kept and noted as a triangle. The present method is the zero-length constraint of lib/udspine_full_tt.lib at the macro-pin transitions plus the far-tap Elmore delay of the reset spine for recovery and of the clock spine for removal and hold.

## 1 met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 at 0.1/0.1 ns

The table below gives each figure's direct value with the tap and case that bind, the estimate with and without the mutual capacitance, and the present method, in ps.

| figure | direct | binds | estimate | estimate binds | error | without mutual | present | zero length | Elmore | bracket | transients (row, estimate) | s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| min_pulse_width CLK high | 399.1 | tap64, Q rising | 357.4 | tap64, Q rising | -41.7 | same run | 175.2 | 175.2 | 0.0 | 43.8 | 12, 61 | 384 |
| recovery_rising RESET_B rise | -202.5 | tap64, recovery | -181.5 | tap64, recovery | +21.0 | -112.2 | -123.2 | -215.3 | 92.1 | 24.0 | 9, 58 | 183 |

The searches left the notes below at the values they found.

- min_pulse_width CLK high, estimate at tap1, Q rising: a triangle at tap1, peaking at 1.295 V
- min_pulse_width CLK high, estimate at tap64, Q rising: a triangle at tap64, peaking at 1.270 V

## 2 met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 at 0.1/0.1 ns

The table below gives each figure's direct value with the tap and case that bind, the estimate with and without the mutual capacitance, and the present method, in ps.

| figure | direct | binds | estimate | estimate binds | error | without mutual | present | zero length | Elmore | bracket | transients (row, estimate) | s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hold_rising D_NEAR rise | 94.0 | tap1, Q taken | 92.7 | tap1, Q taken | -1.2 | same run | -43.6 | -44.8 | 1.2 | 3.3 | 7, 22 | 42 |
| hold_rising D_NEAR fall | 94.0 | tap1, Q taken | 92.1 | tap1, Q taken | -1.9 | same run | -37.1 | -38.2 | 1.2 | 3.0 | 7, 28 | 55 |
| hold_rising D_FAR rise | 94.8 | tap8, Q taken | 93.4 | tap8, Q taken | -1.3 | same run | -43.6 | -44.8 | 1.2 | 3.5 | 7, 22 | 48 |
| hold_rising D_FAR fall | 94.4 | tap8, Q taken | 93.1 | tap8, Q taken | -1.3 | same run | -37.1 | -38.2 | 1.2 | 3.5 | 7, 28 | 60 |
| min_pulse_width CLK high | 173.5 | tap8, Q rising | 171.5 | tap1, Q rising | -2.0 | same run | 175.2 | 175.2 | 0.0 | 2.0 | 8, 26 | 26 |
| min_pulse_width CLK low | 267.7 | tap1, Q falling | 266.7 | tap1, Q falling | -1.0 | same run | 262.1 | 262.1 | 0.0 | 2.0 | 8, 48 | 39 |
| min_pulse_width RESET_B low | 374.7 | tap1, CLK high | 362.2 | tap1, CLK high | -12.5 | same run | 346.3 | 346.3 | 0.0 | 2.0 | 13, 58 | 48 |
| removal_rising RESET_B rise | 246.2 | tap6, removal | 231.1 | tap1, removal | -15.1 | 227.7 | 323.5 | 322.3 | 1.2 | 13.8 | 8, 24 | 31 |
| setup_rising D_NEAR rise | -70.0 | tap1, setup | -68.1 | tap1, setup | +1.8 | same run | 76.3 | 76.3 | 0.0 | 4.2 | 7, 9 | 19 |
| setup_rising D_NEAR fall | -20.3 | tap1, setup | -18.1 | tap1, setup | +2.1 | same run | 123.7 | 123.7 | 0.0 | 4.3 | 7, 10 | 19 |
| setup_rising D_FAR rise | -70.7 | tap8, setup | -68.8 | tap8, setup | +1.8 | same run | 76.3 | 76.3 | 0.0 | 4.2 | 7, 9 | 16 |
| setup_rising D_FAR fall | -21.0 | tap8, setup | -18.9 | tap8, setup | +2.1 | same run | 123.7 | 123.7 | 0.0 | 4.3 | 7, 10 | 17 |
| recovery_rising RESET_B rise | -96.7 | tap7, recovery | -100.2 | tap8, recovery | -3.4 | -68.1 | -213.3 | -215.3 | 2.0 | 5.0 | 7, 26 | 18 |

## 3 Windows

The table below gives recovery plus removal and setup plus hold of each pin and edge where both were found; each must be positive.

| macro | point (ns) | pin | edge | sum | window (ps) | result |
|---|---|---|---|---|---|---|
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | 0.1/0.1 | D_NEAR | rise | setup plus hold | 24.0 | pass |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | 0.1/0.1 | D_NEAR | fall | setup plus hold | 73.7 | pass |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | 0.1/0.1 | D_FAR | rise | setup plus hold | 24.1 | pass |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | 0.1/0.1 | D_FAR | fall | setup plus hold | 73.4 | pass |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | 0.1/0.1 | RESET_B | rise | recovery plus removal | 149.5 | pass |

## 4 Estimate error

The table below gives the worst error of the estimate against the direct search per kind and tap count. The estimate is not gated; the regression is to correct it.

| kind | taps | worst error (ps) | figure | point (ns) |
|---|---|---|---|---|
| recovery | 8 | -3.4 | recovery_rising RESET_B rise | 0.1/0.1 |
| recovery | 64 | +21.0 | recovery_rising RESET_B rise | 0.1/0.1 |
| removal | 8 | -15.1 | removal_rising RESET_B rise | 0.1/0.1 |
| min_pulse_width | 8 | -12.5 | min_pulse_width RESET_B low | 0.1/0.1 |
| min_pulse_width | 64 | -41.7 | min_pulse_width CLK high | 0.1/0.1 |
| setup | 8 | +2.1 | setup_rising D_NEAR fall | 0.1/0.1 |
| hold | 8 | -1.9 | hold_rising D_NEAR fall | 0.1/0.1 |
