# Clear pulses on sky130_fd_sc_hd__dfrtp_1

Made by `udspine check reset-pulse --corner tt` at commit 07b7209f9c97.

Q holds one when RESET_B falls for the width below, with D high and 10 ps edges. The rule column is the delay-only pulse rule (clear delay within 10% of the undisturbed one), and the held column says whether the output is still within 10% of ground 3 ns after the pulse began.

| CLK | width (ps) | clear delay (ps) | undisturbed (ps) | output at end (V) | rule | held |
|---|---|---|---|---|---|---|
| 0 | 100 | none | 159.9 | 1.800 | fail | no |
| 0 | 110 | none | 159.9 | 1.800 | fail | no |
| 0 | 120 | none | 159.9 | 1.800 | fail | no |
| 0 | 130 | none | 159.9 | 1.800 | fail | no |
| 0 | 140 | 160.8 | 159.9 | 1.800 | pass | no |
| 0 | 150 | 157.6 | 159.9 | 1.800 | pass | no |
| 0 | 160 | 159.4 | 159.9 | 1.800 | pass | no |
| 0 | 170 | 159.9 | 159.9 | 1.800 | pass | no |
| 0 | 180 | 159.9 | 159.9 | 1.800 | pass | no |
| 0 | 190 | 159.9 | 159.9 | 0.000 | pass | yes |
| 0 | 200 | 159.9 | 159.9 | -0.000 | pass | yes |
| 0 | 210 | 159.9 | 159.9 | 0.000 | pass | yes |
| 0 | 220 | 159.9 | 159.9 | -0.000 | pass | yes |
| 0 | 230 | 159.9 | 159.9 | -0.000 | pass | yes |
| 0 | 240 | 159.9 | 159.9 | 0.000 | pass | yes |
| 0 | 250 | 159.9 | 159.9 | 0.000 | pass | yes |
| 0 | 260 | 159.9 | 159.9 | -0.000 | pass | yes |
| 0 | 270 | 159.9 | 159.9 | 0.000 | pass | yes |
| 0 | 280 | 159.9 | 159.9 | -0.000 | pass | yes |
| 0 | 290 | 159.9 | 159.9 | 0.000 | pass | yes |
| 0 | 300 | 159.9 | 159.9 | 0.000 | pass | yes |
| 1 | 100 | none | 160.6 | 1.800 | fail | no |
| 1 | 110 | none | 160.6 | 1.800 | fail | no |
| 1 | 120 | none | 160.6 | 1.800 | fail | no |
| 1 | 130 | none | 160.6 | 1.800 | fail | no |
| 1 | 140 | none | 160.6 | 1.800 | fail | no |
| 1 | 150 | 158.2 | 160.6 | 1.800 | pass | no |
| 1 | 160 | 159.9 | 160.6 | 1.800 | pass | no |
| 1 | 170 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 180 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 190 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 200 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 210 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 220 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 230 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 240 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 250 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 260 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 270 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 280 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 290 | 160.6 | 160.6 | 1.800 | pass | no |
| 1 | 300 | 160.6 | 160.6 | 0.000 | pass | yes |
