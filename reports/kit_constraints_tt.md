# dfrtp_1 zero-length constraints against the kit at tt

Made by `udspine histograms --corner tt --library lib/udspine_full_tt.lib --to reports` at commit 880676047574.

Each constraint table of sky130_fd_sc_hd__dfrtp_1 in the written library (lib/udspine_full_tt.lib) is looked up at the kit's own index points, bilinearly on a table of two axes and linearly on a table of one, and compared there with the kit's table in sky130_fd_sc_hd__tt_025C_1v80.lib. The error is the written value less the kit's, in ps, and the worst is the error of largest magnitude.

## 1 Errors per constraint

The table below gives each constraint held by both libraries, with the kit point of its worst error.

| constraint | related pin | points | median (ps) | worst (ps) | worst at related_pin_transition (ns) | worst at constrained_pin_transition (ns) |
|---|---|---|---|---|---|---|
| D setup_rising rise_constraint | CLK | 9 | +21.73 | +48.18 | 1.5 | 1.5 |
| D setup_rising fall_constraint | CLK | 9 | +33.85 | +68.38 | 1.5 | 1.5 |
| D hold_rising rise_constraint | CLK | 9 | -11.59 | -35.38 | 1.5 | 0.01 |
| D hold_rising fall_constraint | CLK | 9 | +0.78 | +28.73 | 0.01 | 1.5 |
| RESET_B recovery_rising rise_constraint | CLK | 9 | +57.05 | +88.91 | 1.5 | 1.5 |
| RESET_B removal_rising rise_constraint | CLK | 9 | -24.25 | -55.57 | 1.5 | 0.01 |
| CLK min_pulse_width rise_constraint | CLK | 3 | +0.00 | +7.26 | 0.01 |  |
| CLK min_pulse_width fall_constraint | CLK | 3 | +0.00 | +27.18 | 0.01 |  |
| RESET_B min_pulse_width fall_constraint | RESET_B | 3 | +0.00 | +122.15 | 0.01 |  |

## 2 Histograms

The table below lists the histogram of each kind of constraint with the CSV it was drawn from. A kind with no constraint in both libraries is not drawn.

| kind | points | bin (ps) | histogram | data |
|---|---|---|---|---|
| setup | 18 | 5 | kit_constraints_tt_setup.png | kit_constraints_tt_setup.csv |
| hold | 18 | 5 | kit_constraints_tt_hold.png | kit_constraints_tt_hold.csv |
| recovery | 9 | 5 | kit_constraints_tt_recovery.png | kit_constraints_tt_recovery.csv |
| removal | 9 | 5 | kit_constraints_tt_removal.png | kit_constraints_tt_removal.csv |
| min_pulse_width | 9 | 10 | kit_constraints_tt_min_pulse_width.png | kit_constraints_tt_min_pulse_width.csv |

## 3 Constraints in one library only

Every constraint of either library is held by both.

## 4 Where the definitions differ

At the fastest kit point (10 ps on CLK and 10 ps on RESET_B) the kit's recovery is -228.7 ps against -201.7 ps written (+27.05 ps), and its removal is 301.1 ps against 276.9 ps (-24.22 ps). Recovery plus removal is 72.4 ps in the kit and 75.2 ps written. The project's pass rules are those of section 7.2 of the design.

Every constraint compared carries violation_delay_degrade_pct 10 in both libraries.

The ramp of a transition is its whole edge, the transition over the 60% of the swing between the slew thresholds (20 and 80%), and a pulse narrower than its ramp does not reach the rail. The table below gives each kit point of every pulse width with that ramp, and whether each library's value lies within 0.01 ps of it.

| constraint | related_pin_transition (ns) | ramp (ps) | kit (ps) | kit at the ramp | written (ps) | written at the ramp |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise_constraint | 0.01 | 16.7 | 154.4 | no | 161.7 | no |
| CLK min_pulse_width rise_constraint | 0.5 | 833.3 | 833.3 | yes | 833.3 | yes |
| CLK min_pulse_width rise_constraint | 1.5 | 2500.0 | 2500.0 | yes | 2500.0 | yes |
| CLK min_pulse_width fall_constraint | 0.01 | 16.7 | 210.4 | no | 237.6 | no |
| CLK min_pulse_width fall_constraint | 0.5 | 833.3 | 833.3 | yes | 833.3 | yes |
| CLK min_pulse_width fall_constraint | 1.5 | 2500.0 | 2500.0 | yes | 2500.0 | yes |
| RESET_B min_pulse_width fall_constraint | 0.01 | 16.7 | 180.8 | no | 302.9 | no |
| RESET_B min_pulse_width fall_constraint | 0.5 | 833.3 | 833.3 | yes | 833.3 | yes |
| RESET_B min_pulse_width fall_constraint | 1.5 | 2500.0 | 2500.0 | yes | 2500.0 | yes |

The written pulse-width tables hold the points at the ramp below, on their own grids.

| constraint | points at the ramp | points |
|---|---|---|
| CLK min_pulse_width rise_constraint | 4 | 9 |
| CLK min_pulse_width fall_constraint | 4 | 9 |
| RESET_B min_pulse_width fall_constraint | 3 | 7 |
