# Macro-pin constraints of the study at tt

Made by `udspine study macro --corner tt --jobs 8 --no-cache` at commit b043c7c67b2c, in 1962 s on 8 workers, 1686 transients in all.

Each macro is a clock and RESET_B pair of dfrtp_1 rows as the extraction check lays it out: each macro pin drives its own driver cell into the extracted pair network with its mutual capacitors, a dfrtp_1 at every tap, D_NEAR and D_FAR on the first and last tap's D and every other D high. Every tap's Q is probed in every run, and a step passes only when every tap passes. Clock-to-output delays run from the macro clock pin (from the macro RESET_B pin for its pulse), so the 10% allowance of the kit's violation_delay_degrade_pct is of the macro-pin-to-output delay. Recovery and setup pass when each moved Q's delay is within 10% of its undisturbed value; removal and hold when Q stays within 10% of VDD of its rail and the next edge captures, hold over both histories of Q; a pulse width when each moved Q takes its new value within the push-out and then holds its new rail, every other Q holds its rail, worst over the two states.

The direct search bisects on the row to 0.5 ps from a bracket about the model estimate, 2 ps plus the estimate's worst error of the figure measured by `udspine study macro` at the nearest tap count either side, or 32 ps in the study itself (the bracket column), doubled up to 4 times, and a figure of several cases searches the case the estimate binds first and tries the others at its value. The estimate searches one bare dfrtp_1 on each tap that can bind: the D pin's tap, or both ends and every tap where the modelled arrivals turn. Its CLK and RESET_B come from one run of both driver cells' netlists into the pi models of their spines with the mutual capacitance between their far ends, and each tap's waveform by its two-moment transfer. Without the mutual capacitance each pi model grounds it; this differs only where both spines switch within each other's settling, so it is run for recovery and removal. A pulse that does not pass the cell's input threshold at a tap is refused by the estimate as a fail; one that passes it and peaks short of the band of its rail is kept and noted as a triangle. The present method is the zero-length constraint of lib/udspine_full_tt.lib at the macro-pin transitions plus the far-tap Elmore delay of the reset spine for recovery and of the clock spine for removal and hold.

## 1 met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 at 0.1/0.1 ns

The table below gives each figure's direct value with the tap and case that bind, the estimate with and without the mutual capacitance, and the present method, in ps.

| figure | direct | binds | estimate | estimate binds | error | without mutual | present | zero length | Elmore | bracket | transients (row, estimate) | s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hold_rising D_NEAR rise | 275.9 | tap1, Q taken | 267.2 | tap1, Q taken | -8.7 | same run | 18.1 | -44.8 | 62.9 | 32.0 | 11, 16 | 788 |
| hold_rising D_NEAR fall | 300.3 | tap1, Q taken | 287.8 | tap1, Q taken | -12.5 | same run | 24.6 | -38.2 | 62.9 | 32.0 | 11, 26 | 808 |
| hold_rising D_FAR rise | 340.9 | tap64, Q taken | 322.6 | tap64, Q taken | -18.2 | same run | 18.1 | -44.8 | 62.9 | 32.0 | 11, 17 | 780 |
| hold_rising D_FAR fall | 369.0 | tap64, Q taken | 342.0 | tap64, Q taken | -27.0 | same run | 24.6 | -38.2 | 62.9 | 32.0 | 11, 26 | 790 |
| min_pulse_width CLK high | 399.1 | tap64, Q rising | 357.4 | tap64, Q rising | -41.8 | same run | 175.2 | 175.2 | 0.0 | 32.0 | 13, 61 | 429 |
| min_pulse_width CLK low | 420.6 | tap64, Q falling | 401.9 | tap64, Q falling | -18.8 | same run | 262.1 | 262.1 | 0.0 | 32.0 | 12, 78 | 589 |
| min_pulse_width RESET_B low | 607.2 | tap56, CLK high | 580.2 | tap64, CLK high | -27.0 | same run | 346.3 | 346.3 | 0.0 | 32.0 | 11, 90 | 526 |
| removal_rising RESET_B rise | 436.8 | tap31, removal | 418.8 | tap1, removal | -18.0 | 384.7 | 385.2 | 322.3 | 62.9 | 32.0 | 9, 36 | 419 |
| setup_rising D_NEAR rise | -259.6 | tap1, setup | -250.1 | tap1, setup | +9.5 | same run | 76.3 | 76.3 | 0.0 | 32.0 | 10, 14 | 455 |
| setup_rising D_NEAR fall | -234.4 | tap1, setup | -220.4 | tap1, setup | +14.0 | same run | 123.7 | 123.7 | 0.0 | 32.0 | 10, 16 | 443 |
| setup_rising D_FAR rise | -326.2 | tap64, setup | -306.5 | tap64, setup | +19.7 | same run | 76.3 | 76.3 | 0.0 | 32.0 | 10, 14 | 442 |
| setup_rising D_FAR fall | -304.9 | tap64, setup | -277.1 | tap64, setup | +27.7 | same run | 123.7 | 123.7 | 0.0 | 32.0 | 10, 16 | 449 |
| recovery_rising RESET_B rise | -202.7 | tap64, recovery | -181.5 | tap64, recovery | +21.3 | -112.2 | -123.2 | -215.3 | 92.1 | 32.0 | 10, 58 | 212 |

The searches left the notes below at the values they found.

- min_pulse_width CLK high, estimate at tap1, Q rising: a triangle at tap1, peaking at 1.295 V
- min_pulse_width CLK high, estimate at tap64, Q rising: a triangle at tap64, peaking at 1.270 V
- min_pulse_width CLK low, estimate at tap1, Q rising: a triangle at tap1, peaking at 0.244 V
- min_pulse_width CLK low, estimate at tap1, Q falling: a triangle at tap1, peaking at 0.220 V
- min_pulse_width CLK low, estimate at tap64, Q rising: a triangle at tap64, peaking at 0.279 V
- min_pulse_width CLK low, estimate at tap64, Q falling: a triangle at tap64, peaking at 0.253 V
- min_pulse_width RESET_B low, estimate at tap1, CLK low: a triangle at tap1, peaking at 0.270 V
- min_pulse_width RESET_B low, estimate at tap1, CLK high: a triangle at tap1, peaking at 0.204 V
- min_pulse_width RESET_B low, estimate at tap64, CLK high: a triangle at tap64, peaking at 0.255 V

## 2 met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 at 0.35/0.7 ns

The table below gives each figure's direct value with the tap and case that bind, the estimate with and without the mutual capacitance, and the present method, in ps.

| figure | direct | binds | estimate | estimate binds | error | without mutual | present | zero length | Elmore | bracket | transients (row, estimate) | s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hold_rising D_NEAR rise | 267.5 | tap1, Q taken | 258.5 | tap1, Q taken | -9.0 | same run | -37.1 | -100.0 | 62.9 | 32.0 | 11, 24 | 783 |
| hold_rising D_NEAR fall | 141.8 | tap1, Q taken | 128.3 | tap1, Q taken | -13.5 | same run | -147.3 | -210.1 | 62.9 | 32.0 | 11, 30 | 842 |
| hold_rising D_FAR rise | 332.6 | tap64, Q taken | 313.6 | tap64, Q taken | -19.0 | same run | -37.1 | -100.0 | 62.9 | 32.0 | 11, 24 | 814 |
| hold_rising D_FAR fall | 210.0 | tap64, Q taken | 182.2 | tap64, Q taken | -27.8 | same run | -147.3 | -210.1 | 62.9 | 32.0 | 11, 30 | 822 |
| min_pulse_width CLK high | 583.3 | Q rising, at the floor | 583.3 | tap1, Q rising | +0.0 | same run | 583.3 | 583.3 | 0.0 | 32.0 | 4, 16 | 215 |
| min_pulse_width CLK low | 583.3 | Q rising, at the floor | 583.3 | tap1, Q rising | +0.0 | same run | 583.3 | 583.3 | 0.0 | 32.0 | 4, 16 | 220 |
| min_pulse_width RESET_B low | 1166.7 | CLK low, at the floor | 1166.7 | tap1, CLK low | +0.0 | same run | 1166.7 | 1166.7 | 0.0 | 32.0 | 4, 18 | 201 |
| removal_rising RESET_B rise | 380.5 | tap32, removal | 367.2 | tap1, removal | -13.2 | 324.1 | 642.6 | 579.8 | 62.9 | 32.0 | 9, 28 | 405 |
| setup_rising D_NEAR rise | -244.7 | tap1, setup | -234.2 | tap1, setup | +10.5 | same run | 136.7 | 136.7 | 0.0 | 32.0 | 10, 10 | 452 |
| setup_rising D_NEAR fall | -57.9 | tap1, setup | -43.2 | tap1, setup | +14.7 | same run | 324.3 | 324.3 | 0.0 | 32.0 | 10, 10 | 451 |
| setup_rising D_FAR rise | -312.6 | tap64, setup | -291.6 | tap64, setup | +21.0 | same run | 136.7 | 136.7 | 0.0 | 32.0 | 10, 9 | 463 |
| setup_rising D_FAR fall | -129.7 | tap64, setup | -99.9 | tap64, setup | +29.8 | same run | 324.3 | 324.3 | 0.0 | 32.0 | 10, 10 | 451 |
| recovery_rising RESET_B rise | -156.3 | tap64, recovery | -134.3 | tap64, recovery | +22.0 | -60.4 | -45.4 | -137.5 | 92.1 | 32.0 | 10, 62 | 206 |

## 3 met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 at 0.35/0.7 ns

The table below gives each figure's direct value with the tap and case that bind, the estimate with and without the mutual capacitance, and the present method, in ps.

| figure | direct | binds | estimate | estimate binds | error | without mutual | present | zero length | Elmore | bracket | transients (row, estimate) | s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hold_rising D_NEAR rise | 80.9 | tap1, Q taken | 79.6 | tap1, Q taken | -1.3 | same run | -98.8 | -100.0 | 1.2 | 32.0 | 11, 30 | 75 |
| hold_rising D_NEAR fall | -66.1 | tap1, Q taken | -67.1 | tap1, Q taken | -1.0 | same run | -209.0 | -210.1 | 1.2 | 32.0 | 11, 34 | 91 |
| hold_rising D_FAR rise | 81.9 | tap8, Q taken | 80.4 | tap8, Q taken | -1.5 | same run | -98.8 | -100.0 | 1.2 | 32.0 | 11, 30 | 82 |
| hold_rising D_FAR fall | -64.9 | tap8, Q taken | -66.4 | tap8, Q taken | -1.5 | same run | -209.0 | -210.1 | 1.2 | 32.0 | 11, 34 | 87 |
| min_pulse_width CLK high | 583.3 | Q rising, at the floor | 583.3 | tap1, Q rising | +0.0 | same run | 583.3 | 583.3 | 0.0 | 32.0 | 4, 16 | 22 |
| min_pulse_width CLK low | 583.3 | Q rising, at the floor | 583.3 | tap1, Q rising | +0.0 | same run | 583.3 | 583.3 | 0.0 | 32.0 | 4, 16 | 24 |
| min_pulse_width RESET_B low | 1166.7 | CLK low, at the floor | 1166.7 | tap1, CLK low | +0.0 | same run | 1166.7 | 1166.7 | 0.0 | 32.0 | 4, 18 | 22 |
| removal_rising RESET_B rise | 222.3 | tap2, removal | 210.6 | tap1, removal | -11.8 | 200.6 | 581.0 | 579.8 | 1.2 | 32.0 | 9, 36 | 46 |
| setup_rising D_NEAR rise | -42.6 | tap1, setup | -40.4 | tap1, setup | +2.2 | same run | 136.7 | 136.7 | 0.0 | 32.0 | 10, 16 | 32 |
| setup_rising D_NEAR fall | 162.8 | tap1, setup | 165.0 | tap1, setup | +2.3 | same run | 324.3 | 324.3 | 0.0 | 32.0 | 10, 28 | 43 |
| setup_rising D_FAR rise | -43.3 | tap8, setup | -41.1 | tap8, setup | +2.2 | same run | 136.7 | 136.7 | 0.0 | 32.0 | 10, 16 | 34 |
| setup_rising D_FAR fall | 162.1 | tap8, setup | 164.3 | tap8, setup | +2.3 | same run | 324.3 | 324.3 | 0.0 | 32.0 | 10, 28 | 37 |
| recovery_rising RESET_B rise | -83.2 | tap7, recovery | -86.2 | tap8, recovery | -3.0 | -47.9 | -135.5 | -137.5 | 2.0 | 32.0 | 10, 44 | 32 |

## 4 Windows

The table below gives recovery plus removal and setup plus hold of each pin and edge where both were found; each must be positive.

| macro | point (ns) | pin | edge | sum | window (ps) | result |
|---|---|---|---|---|---|---|
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | 0.1/0.1 | D_NEAR | rise | setup plus hold | 16.3 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | 0.1/0.1 | D_NEAR | fall | setup plus hold | 65.9 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | 0.1/0.1 | D_FAR | rise | setup plus hold | 14.7 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | 0.1/0.1 | D_FAR | fall | setup plus hold | 64.1 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | 0.35/0.7 | D_NEAR | rise | setup plus hold | 22.8 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | 0.35/0.7 | D_NEAR | fall | setup plus hold | 83.9 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | 0.35/0.7 | D_FAR | rise | setup plus hold | 20.1 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | 0.35/0.7 | D_FAR | fall | setup plus hold | 80.3 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | 0.1/0.1 | RESET_B | rise | recovery plus removal | 234.0 | pass |
| met2_w0p14_dfrtp_1_CLK_t64_n0_clkbuf_8_l9p5_pair_RESET_B_clkbuf_8 | 0.35/0.7 | RESET_B | rise | recovery plus removal | 224.2 | pass |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | 0.35/0.7 | D_NEAR | rise | setup plus hold | 38.3 | pass |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | 0.35/0.7 | D_NEAR | fall | setup plus hold | 96.7 | pass |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | 0.35/0.7 | D_FAR | rise | setup plus hold | 38.5 | pass |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | 0.35/0.7 | D_FAR | fall | setup plus hold | 97.2 | pass |
| met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2 | 0.35/0.7 | RESET_B | rise | recovery plus removal | 139.1 | pass |

## 5 Estimate error

The table below gives the worst error of the estimate against the direct search per kind and tap count. The estimate is not gated; the regression is to correct it.

| kind | taps | worst error (ps) | figure | point (ns) |
|---|---|---|---|---|
| recovery | 8 | -3.0 | recovery_rising RESET_B rise | 0.35/0.7 |
| recovery | 64 | +22.0 | recovery_rising RESET_B rise | 0.35/0.7 |
| removal | 8 | -11.8 | removal_rising RESET_B rise | 0.35/0.7 |
| removal | 64 | -18.0 | removal_rising RESET_B rise | 0.1/0.1 |
| min_pulse_width | 8 | +0.0 | min_pulse_width CLK high | 0.35/0.7 |
| min_pulse_width | 64 | -41.8 | min_pulse_width CLK high | 0.1/0.1 |
| setup | 8 | +2.3 | setup_rising D_NEAR fall | 0.35/0.7 |
| setup | 64 | +29.8 | setup_rising D_FAR fall | 0.35/0.7 |
| hold | 8 | -1.5 | hold_rising D_FAR rise | 0.35/0.7 |
| hold | 64 | -27.8 | hold_rising D_FAR fall | 0.35/0.7 |
