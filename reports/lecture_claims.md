# Lecture claims in ngspice

Made by `udspine lecture --no-cache` at commit 36ea499eacce.

Every line has a total resistance of 1 kohm and a total capacitance of 1 pF (RC = 1 ns). It is driven at its near end by a 0 to 1 V ramp of 1 ps and left open at its far end, where every figure is measured. Each group of lines is one transient of 20 RC in the deck template decks/lecture.sp, with a maximum step of 1 ps and reltol 1e-6. Figures are in units of RC, and delays start at the input's 50% point. The Elmore delay is measured as the area between the input and output waveforms, which equals the first moment of the impulse response and does not depend on the project's nodal code.

A figure that the lecture gives to one or two digits holds when the measurement lies within half a unit of its last digit (0.69 holds from 0.685 to 0.695). RC/2 is exact, so it is held to 0.5%, the agreement required between the ngspice area and the nodal Elmore delay. The count of about 10 sections is read as a figure of one digit, so 5 to 15 sections hold. A figure exactly on a limit is inside it.

## 1 Lumped RC

One resistor and one capacitor, run alone as the group `lumped`, give the figures below against Lecture 11, "Interconnect Modeling: Elmore Again!".

| figure | thresholds | reference | claimed (RC) | measured (RC) | tolerance (%) | difference (%) | held |
|---|---|---|---|---|---|---|---|
| 50% delay | 50% in, 50% out | one R and one C | 0.69 | 0.6931 | 0.72 | +0.46 | yes |
| 10-90% slew | 10%, 90% out | one R and one C | 2.2 | 2.1972 | 2.27 | -0.13 | yes |
| 20-80% slew | 20%, 80% out | one R and one C | none | 1.3863 | | | |

## 2 Distributed RC

The URC element (k = 1.1, n = 100, which ngspice builds as 100 graded RC lumps from each end) and a pi ladder of 1000 sections, run together as the group `distributed`, give the figures below against the same section.

| figure | thresholds | reference | claimed (RC) | measured (RC) | tolerance (%) | difference (%) | held |
|---|---|---|---|---|---|---|---|
| 50% delay | 50% in, 50% out | URC element | 0.38 | 0.3787 | 1.32 | -0.33 | yes |
| 50% delay | 50% in, 50% out | pi ladder, 1000 sections | 0.38 | 0.3787 | 1.32 | -0.33 | yes |
| 10-90% slew | 10%, 90% out | URC element | 0.9 | 0.9011 | 5.56 | +0.13 | yes |
| 10-90% slew | 10%, 90% out | pi ladder, 1000 sections | 0.9 | 0.9009 | 5.56 | +0.10 | yes |
| 20-80% slew | 20%, 80% out | URC element | none | 0.5655 | | | |
| 20-80% slew | 20%, 80% out | pi ladder, 1000 sections | none | 0.5654 | | | |

The two references are compared below. They must agree within 0.5% on every figure.

| figure | thresholds | URC (RC) | pi, 1000 sections (RC) | difference (%) | agree |
|---|---|---|---|---|---|
| 50% delay | 50% in, 50% out | 0.37874 | 0.37875 | -0.001 | yes |
| 10-90% slew | 10%, 90% out | 0.90113 | 0.90094 | +0.021 | yes |
| 20-80% slew | 20%, 80% out | 0.56548 | 0.56538 | +0.019 | yes |
| Elmore delay | area, in minus out | 0.50000 | 0.50000 | 0.000 | yes |

## 3 Pi and T ladders

The claim of Lecture 9, "Wire delays", that the Elmore delay of a pi or T ladder is RC/2 for any number of sections, is judged below on the worst ladder of each kind by its area. The ladders ran together as the group `ladders`.

| claim | reference | worst | claimed (RC) | measured (RC) | tolerance (%) | difference (%) | held |
|---|---|---|---|---|---|---|---|
| Elmore delay RC/2 | pi ladders, 1 to 20 sections | n = 1 | 0.5 | 0.50000 | 0.5 | 0.000 | yes |
| Elmore delay RC/2 | T ladders, 1 to 20 sections | n = 1 | 0.5 | 0.50000 | 0.5 | 0.000 | yes |

Every ladder is listed below with its Elmore delay by area and by the project's nodal analysis (elmore_nodal). The two differ by 0.000% at most, and the limit is 0.5% (met). Pi and T ladders of the same count gave the same far-end figures to every digit that ngspice printed.

| ladder | sections | Elmore, area (RC) | Elmore, nodal (RC) | area to nodal (%) | area to RC/2 (%) | 50% delay (RC) | 10-90% slew (RC) | 20-80% slew (RC) |
|---|---|---|---|---|---|---|---|---|
| pi | 1 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3466 | 1.0986 | 0.6931 |
| pi | 2 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3751 | 0.9616 | 0.6032 |
| pi | 3 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3777 | 0.9288 | 0.5819 |
| pi | 4 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3782 | 0.9166 | 0.5745 |
| pi | 5 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3784 | 0.9109 | 0.5712 |
| pi | 6 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3785 | 0.9079 | 0.5694 |
| pi | 7 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3786 | 0.9060 | 0.5683 |
| pi | 8 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3786 | 0.9048 | 0.5676 |
| pi | 9 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9040 | 0.5671 |
| pi | 10 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9034 | 0.5668 |
| pi | 11 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9030 | 0.5666 |
| pi | 12 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9027 | 0.5664 |
| pi | 13 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9024 | 0.5662 |
| pi | 14 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9022 | 0.5661 |
| pi | 15 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9020 | 0.5660 |
| pi | 16 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9019 | 0.5659 |
| pi | 17 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9018 | 0.5659 |
| pi | 18 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9017 | 0.5658 |
| pi | 19 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9016 | 0.5658 |
| pi | 20 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9016 | 0.5657 |
| T | 1 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3466 | 1.0986 | 0.6931 |
| T | 2 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3751 | 0.9616 | 0.6032 |
| T | 3 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3777 | 0.9288 | 0.5819 |
| T | 4 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3782 | 0.9166 | 0.5745 |
| T | 5 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3784 | 0.9109 | 0.5712 |
| T | 6 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3785 | 0.9079 | 0.5694 |
| T | 7 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3786 | 0.9060 | 0.5683 |
| T | 8 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3786 | 0.9048 | 0.5676 |
| T | 9 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9040 | 0.5671 |
| T | 10 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9034 | 0.5668 |
| T | 11 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9030 | 0.5666 |
| T | 12 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9027 | 0.5664 |
| T | 13 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9024 | 0.5662 |
| T | 14 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9022 | 0.5661 |
| T | 15 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9020 | 0.5660 |
| T | 16 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9019 | 0.5659 |
| T | 17 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9018 | 0.5659 |
| T | 18 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9017 | 0.5658 |
| T | 19 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9016 | 0.5658 |
| T | 20 | 0.50000 | 0.50000 | 0.000 | 0.000 | 0.3787 | 0.9016 | 0.5657 |

## 4 L ladders

The claim of Lecture 9, "Wire delays", that an L ladder needs about 10 sections to come within 5%, is judged below by the fewest sections that reach it. It is read on the 50% delay against each distributed reference of section 2, and on the Elmore delay against RC/2, which is the figure that the lecture names. The error of the fewest count and of one section less is given beside it. The ladders ran together as the group `sections`.

| reading | reference | claimed (sections) | fewest sections | error there (%) | error one less (%) | tolerance (%) | difference (%) | held |
|---|---|---|---|---|---|---|---|---|
| 50% delay | URC element | 10 | 20 | +4.977 | +5.237 | 50 | +100 | no |
| 50% delay | pi ladder, 1000 sections | 10 | 20 | +4.976 | +5.236 | 50 | +100 | no |
| Elmore delay by area | RC/2 | 10 | 20 | +5.000 | +5.263 | 50 | +100 | no |

Every L ladder is listed below with its errors against the references.

| sections | 50% delay (RC) | to URC (%) | to pi, 1000 (%) | 10-90% slew (RC) | 20-80% slew (RC) | Elmore, area (RC) | Elmore, nodal (RC) | area to RC/2 (%) |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.6931 | +83.01 | +83.01 | 2.1972 | 1.3863 | 1.00000 | 1.00000 | +100.000 |
| 2 | 0.5562 | +46.86 | +46.86 | 1.4646 | 0.9188 | 0.75000 | 0.75000 | +50.000 |
| 3 | 0.5003 | +32.10 | +32.09 | 1.2531 | 0.7856 | 0.66667 | 0.66667 | +33.333 |
| 4 | 0.4709 | +24.34 | +24.34 | 1.1556 | 0.7245 | 0.62500 | 0.62500 | +25.000 |
| 5 | 0.4529 | +19.59 | +19.59 | 1.1000 | 0.6898 | 0.60000 | 0.60000 | +20.000 |
| 6 | 0.4408 | +16.39 | +16.39 | 1.0642 | 0.6675 | 0.58333 | 0.58333 | +16.667 |
| 7 | 0.4321 | +14.08 | +14.08 | 1.0393 | 0.6519 | 0.57143 | 0.57143 | +14.286 |
| 8 | 0.4255 | +12.35 | +12.34 | 1.0209 | 0.6405 | 0.56250 | 0.56250 | +12.500 |
| 9 | 0.4204 | +10.99 | +10.99 | 1.0069 | 0.6317 | 0.55556 | 0.55556 | +11.111 |
| 10 | 0.4162 | +9.90 | +9.90 | 0.9958 | 0.6248 | 0.55000 | 0.55000 | +10.000 |
| 11 | 0.4129 | +9.01 | +9.01 | 0.9868 | 0.6191 | 0.54545 | 0.54545 | +9.091 |
| 12 | 0.4101 | +8.27 | +8.27 | 0.9793 | 0.6145 | 0.54167 | 0.54167 | +8.333 |
| 13 | 0.4077 | +7.64 | +7.63 | 0.9730 | 0.6105 | 0.53846 | 0.53846 | +7.692 |
| 14 | 0.4056 | +7.09 | +7.09 | 0.9677 | 0.6072 | 0.53571 | 0.53571 | +7.143 |
| 15 | 0.4038 | +6.62 | +6.62 | 0.9631 | 0.6043 | 0.53333 | 0.53333 | +6.667 |
| 16 | 0.4023 | +6.21 | +6.21 | 0.9591 | 0.6018 | 0.53125 | 0.53125 | +6.250 |
| 17 | 0.4009 | +5.85 | +5.85 | 0.9556 | 0.5996 | 0.52941 | 0.52941 | +5.882 |
| 18 | 0.3997 | +5.53 | +5.53 | 0.9525 | 0.5977 | 0.52778 | 0.52778 | +5.556 |
| 19 | 0.3986 | +5.24 | +5.24 | 0.9497 | 0.5959 | 0.52632 | 0.52632 | +5.263 |
| 20 | 0.3976 | +4.98 | +4.98 | 0.9472 | 0.5944 | 0.52500 | 0.52500 | +5.000 |
| 21 | 0.3967 | +4.74 | +4.74 | 0.9449 | 0.5929 | 0.52381 | 0.52381 | +4.762 |
| 22 | 0.3959 | +4.53 | +4.53 | 0.9429 | 0.5917 | 0.52273 | 0.52273 | +4.545 |
| 23 | 0.3951 | +4.33 | +4.33 | 0.9410 | 0.5905 | 0.52174 | 0.52174 | +4.348 |
| 24 | 0.3945 | +4.15 | +4.15 | 0.9393 | 0.5894 | 0.52083 | 0.52083 | +4.167 |
| 25 | 0.3938 | +3.99 | +3.98 | 0.9377 | 0.5884 | 0.52000 | 0.52000 | +4.000 |
| 26 | 0.3933 | +3.83 | +3.83 | 0.9363 | 0.5875 | 0.51923 | 0.51923 | +3.846 |
| 27 | 0.3927 | +3.69 | +3.69 | 0.9350 | 0.5867 | 0.51852 | 0.51852 | +3.704 |
| 28 | 0.3922 | +3.56 | +3.56 | 0.9337 | 0.5859 | 0.51786 | 0.51786 | +3.571 |
| 29 | 0.3918 | +3.44 | +3.44 | 0.9326 | 0.5852 | 0.51724 | 0.51724 | +3.448 |
| 30 | 0.3913 | +3.32 | +3.32 | 0.9315 | 0.5845 | 0.51667 | 0.51667 | +3.333 |
| 31 | 0.3909 | +3.22 | +3.22 | 0.9305 | 0.5839 | 0.51613 | 0.51613 | +3.226 |
| 32 | 0.3905 | +3.12 | +3.12 | 0.9296 | 0.5833 | 0.51562 | 0.51562 | +3.125 |
| 33 | 0.3902 | +3.02 | +3.02 | 0.9287 | 0.5828 | 0.51515 | 0.51515 | +3.030 |
| 34 | 0.3899 | +2.93 | +2.93 | 0.9279 | 0.5822 | 0.51471 | 0.51471 | +2.941 |
| 35 | 0.3895 | +2.85 | +2.85 | 0.9271 | 0.5818 | 0.51429 | 0.51429 | +2.857 |
| 36 | 0.3892 | +2.77 | +2.77 | 0.9263 | 0.5813 | 0.51389 | 0.51389 | +2.778 |
| 37 | 0.3890 | +2.70 | +2.70 | 0.9256 | 0.5809 | 0.51351 | 0.51351 | +2.703 |
| 38 | 0.3887 | +2.63 | +2.62 | 0.9250 | 0.5805 | 0.51316 | 0.51316 | +2.632 |
| 39 | 0.3884 | +2.56 | +2.56 | 0.9244 | 0.5801 | 0.51282 | 0.51282 | +2.564 |
| 40 | 0.3882 | +2.50 | +2.49 | 0.9238 | 0.5797 | 0.51250 | 0.51250 | +2.500 |

## 5 Runs

Each group of lines ran as one ngspice session of one transient on one thread. A group whose session input was already in build/cache was read from there without simulating. The groups took 11.5 s in all.

| group | deck title | lines | source | seconds |
|---|---|---|---|---|
| lumped | one R and one C | 1 | ngspice | 0.1 |
| distributed | URC element and 1000-section pi ladder | 2 | ngspice | 5.9 |
| ladders | pi and T ladders of 1 to 20 sections | 40 | ngspice | 2.5 |
| sections | L ladders of 1 to 40 sections | 40 | ngspice | 3.0 |
