<!--
------------------------------------------------------------------------------
README.md  udspine set-up and use
------------------------------------------------------------------------------
-->
# udspine

udspine characterises the boundary timing of sky130 macros whose clock and asynchronous reset or set pins run along long spines to rows of sky130_fd_sc_hd flops. Every number it writes comes from its own ngspice runs on the installed kit. The first release characterises the kit cells at zero spine length: sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_8 and sky130_fd_sc_hd__dfrtp_1 at the tt corner, with dfrtp_1's setup, hold, recovery, removal and minimum pulse widths found by bisection. It also holds the hand model of a spine, read from Magic's own technology terms and calibrated against Magic, with its pi, T and L ladders and its Elmore delay, and the spines themselves, laid out and extracted by Magic as networks with a named node at the driver and at every tap. dfrtp_1 is also characterised at the macro pins of a clock and RESET_B pair of 8 and of 64 taps, by direct search on the transistor-level row beside a model estimate (section 7).

## 1 Set-up

Two commands set up, build and check the project. Each creates the virtual environment `.venv` when it is missing.

```
make lib
make test
```

`make lib` characterises the CI sample at tt and writes `build/lib/tt/udspine_cells_tt.lib` with a short report, `build/lib/tt/report.md`. The sample holds only the arcs that CI simulates again: it has no setup, hold, removal or min_pulse_width tables, and its header says so, so OpenSTA given the sample reports flop-to-flop paths as unconstrained. The library for timing analysis is `lib/udspine_full_tt.lib` (section 3). The command `udspine` is installed in `.venv/bin`, so it runs as `.venv/bin/udspine` or with `.venv/bin` on PATH, and `udspine COMMAND --help` gives every option with its unit and default. `udspine lib --cells CELL ...` with a set of cells other than the sample's writes `build/lib/CORNER/cells/NAMES/udspine_NAMES_CORNER.lib` with its report beside it, where NAMES joins the cells' short names, so it never overwrites the sample that later stages read. `make test` builds the sample, runs the pytest suite, the off-grid constraint check `udspine check offgrid`, the wire calibration `udspine check calibration`, the spine extraction check `udspine check extraction`, the crosstalk check `udspine check crosstalk`, the playback of the reduced spine and driver models `udspine check playback`, the macro-pin constraints of the CI pairs `udspine check macro`, the lecture claims `udspine lecture`, the checks of the committed full library (`udspine check full` and `signoff run signoff/udspine_full.toml`), and then `signoff run signoff/udspine.toml`. `make lib-full` builds the full library outside CI (section 3). `make study` runs what does not fit in CI: the crosstalk runs of the 64-tap spines and the macro-pin study (section 7). `make study-settings` compares the ngspice settings of each deck family against a tight reference and names the cheapest setting within the rules. `make test` prints the wall time of each of its steps and keeps them in `build/steps.txt`. Each table row's worth of points runs in an ngspice session of its own, so that no session runs long. Every deck includes the kit's process section written out as `build/CORNER/models/SECTION.spice`, the section's own lines with their includes made absolute, because ngspice reads a section through `.lib` several times slower than the same lines included (review row S1). Results are cached in `build/cache/` by the complete input of each ngspice session, so a second run simulates only what changed. A session that misses after steps read from the cache runs those steps in ngspice first, so that the missed step starts from the state its key stands for. An entry that cannot be read, or that does not hold a finite value of every measure of its step, is taken as a miss: the step is simulated again, the entry is rewritten, and a note naming the entry is printed. A command interrupted with Ctrl-C (SIGINT) stops its ngspice workers and ends with exit status 130 and one line giving the number of cache entries it finished, which are kept. On a terminal the progress of a command is a bar; elsewhere, as in CI logs, it is one line per finished table, spine or setting.

## 2 Tools

The project needs the machine's tools below. The Python packages come from PyPI into `.venv`; every package named in the requirements is served there, and where one is not, the nearest package that is served is used and named here.

| tool | used for |
|---|---|
| ngspice | every simulation, one session per table row's worth of points, in pipe mode |
| Magic | cell extraction, called by `signoff extract`, and extraction of the calibration wires and the spines |
| matplotlib | the crosstalk error histograms and the histograms against the kit |
| OpenSTA | reading the written Liberty, in the sign-off |
| Yosys | reading the written Liberty, in the sign-off |
| signoff | the project's sign-off |

`signoff` is the project's sign-off. Only the last line `SIGNOFF PASS` of `signoff run signoff/udspine.toml` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists every part not built yet.

## 3 Outputs

Two libraries are written, both from ngspice at tt (1.80 V, 25 C) on the C-extracted netlists that `signoff extract` writes. The CI sample is rebuilt in every CI run. The full library holds every cell and arc. It costs more simulation than CI can hold on 2 cores, so `make lib-full` builds it outside CI and its result is committed.

| library | cells, arcs and tables |
|---|---|
| `build/lib/tt/udspine_cells_tt.lib`, committed as `lib/udspine_cells_tt.lib` | buf_2 and clkbuf_8 A to X delay and slew; dfrtp_1 CLK to Q (rising_edge), RESET_B to Q (clear) and recovery_rising of RESET_B to CLK; pin capacitance of every cell |
| `lib/udspine_full_tt.lib` | all of the sample, and dfrtp_1's removal_rising of RESET_B, setup_rising and hold_rising of D to CLK (rise_constraint and fall_constraint), and min_pulse_width of CLK (high and low) and of RESET_B (low) |

Delay and slew tables start from the kit's index values and gain midpoints where a lookup between points errs by more than half of 5% or 2 ps. Constraint tables start from the kit's seven-point transition index and gain midpoints where a fresh search between points differs from the lookup by more than half the off-grid limit: 3 ps for recovery and removal, and 5% or 2 ps, whichever is larger, for the others. The pass rules follow the kit's violation_delay_degrade_pct of 10%:

| constraint | a step passes when |
|---|---|
| recovery, setup | the clock-to-output delay is within 10% of its undisturbed value |
| removal, hold | Q stays within 10% of VDD of its old rail, and the next clock edge still captures |
| min_pulse_width | every output takes its new value with its delay within 10% of the undisturbed one and then stays within 10% of its new rail until the next active edge, worst over the states in which the cell holds state (CLK low and high for RESET_B, Q rising and falling for CLK) |

A pulse narrower than the point at which its two ramps meet at the rail cannot carry its pin's transition, so that width is the least a search tries, and a table point that passes there is at that floor.

Each point is bisected to 0.5 ps from a bracket centred on a prediction from the points already found, with a half-width of twice the worst error of that kind of prediction so far in the table and at least 1 ps; the centre is tried first and then the bracket's end on the side its outcome points to, and the bracket is doubled up to four times before the point is an error. A point between two found points is interpolated and corrected by the same interpolation's deviation on the neighbouring line, a point with found neighbours in its row and the rows above is extrapolated along both axes, the first row is extrapolated along the row and the first point of a row along its column. The first point of a table is searched over the whole clock phase, a point with a single found neighbour takes the neighbour seed, and the first prediction of each kind takes the neighbour seed's half-width. A midpoint between entries of a two-axis table is first tested at half the limit either side of the interpolated value, and searched only where it lies outside.

In CI the sign-off compares the sample just built with `lib/udspine_cells_tt.lib`. The committed full library is judged in three ways, and a miss of any fails CI with a message naming `make lib-full`. `signoff run signoff/udspine_full.toml` judges it whole. `udspine check full` first requires the library's SHA-256 to equal the one that `reports/signoff_full_tt.md` records with a passing verdict, so a library edited after its sign-off fails. It then requires the tables and capacitances that the sample also holds to equal the sample's, a constraint within 0.5 ps and a delay, slew or capacitance within 1%, and searches a fixed list of its other points afresh, each to agree within 0.5 ps. The list holds the first grid point of every table kind, where the library is read most, and one point inside each. `make lib-full` runs the off-grid check on every constraint table of the full library, compares its dfrtp_1 constraints with the kit's tables, and ends with `make signoff-full`. That target runs `signoff run signoff/udspine_full.toml` and writes its verdict, with the command, the commit and the SHA-256 of the library judged, to `reports/signoff_full_tt.md`. The full library's header names the command and commit that wrote it. Run it on a clean tree and commit the library with its reports.

## 4 Spine model

A spine is described by the fields below, and its ladder by the last three. `udspine spine` takes them as options. Each tap is one cell at the cell's LEF width, and neighbours are two wires at minimum spacing on the spine's layer, one each side.

| option | field | range | default |
|---|---|---|---|
| `--layer` | layer | met1 to met4 | met2 |
| `--width` | width in um | 1 to 4 times the layer's minimum (0.14 um on met1 and met2, 0.3 um on met3 and met4) | 0.14 |
| `--cell` | tap cell | the six cells of the table below | sky130_fd_sc_hd__dfrtp_1 |
| `--pin` | tap pin | the cell's spine pins | the cell's first spine pin |
| `--taps` | number of taps | 8 to 64 | 8 |
| `--neighbours` | two neighbours at minimum spacing | given or not | none |
| `--driver` | driver cell | sky130_fd_sc_hd__clkbuf_8 or sky130_fd_sc_hd__buf_2 | clkbuf_8 |
| `--lead` | lead from the driver pin to the first tap, in um | 0 to 20 | 0 |
| `--kind` | ladder | pi, T or L | pi |
| `--sections` | sections a segment | 1 or more | 1 |
| `--miller` | Miller factor M of the coupling to the neighbours | 0 or more | 1 |

The tap cells and their spine pins are given in the table below.

| tap cell | spine pins |
|---|---|
| sky130_fd_sc_hd__dfrtp_1 | CLK, RESET_B |
| sky130_fd_sc_hd__dfrtp_4 | CLK, RESET_B |
| sky130_fd_sc_hd__dfstp_2 | CLK, SET_B |
| sky130_fd_sc_hd__dfbbp_1 | CLK, RESET_B, SET_B |
| sky130_fd_sc_hd__dlrtp_1 | GATE, RESET_B |
| sky130_fd_sc_hd__dlclkp_4 | CLK, GATE |

A field out of range is refused with an error that names it and its range. A spine whose driver load exceeds the driver's max_capacitance, or whose far-end slew would exceed the tap pin's max_transition, is refused in the same way. The far-end slew is estimated as the root sum of squares of the driver's slowest output transition at the whole load and ln 4 times the spine's Elmore delay, both with quiet neighbours (M = 1). The two spines of a clock and async pair are held to the same limits one by one, each with its own driver. Over the run they share, each takes the other's sidewall coupling as grounded capacitance (M = 1) and loses the fringe the other shields, and a pair with either spine past a limit is refused with an error that names the spine.

The hand model reads Magic's extract style ngspice from the installed tech file, in the variant that the corner's entry in the kit's corner table names. The tt corner takes the nominal variant. The tech file also holds the hrhc and lrlc variants, which no corner of this release names and no option selects. Resistance per um is the sheet resistance over the width. Over the length of each via stack's top pad the spine is as wide as the pad, where the pad is the wider (the via1 pad on a minimum-width met2 spine, the met1 pad over the mcon on met1), and the spine between two stacks takes half a pad at each end. Capacitance carries the terms that Magic applies: area and fringe to the substrate, fringe shielded by a neighbour inside the side halo, sidewall coupling to each neighbour scaled by the Miller factor M, and, over the tap cells, overlap and side overlap to their poly, diffusion, li1 and met1 together with the fringe of those shapes' edges up into the spine. A met2 to met4 spine runs over the centre of the tap pin, and a met1 spine takes the nearest track inside the cell that clears the cell's own met1. Tap pin capacitances come from the zero-length library where it holds the cell, and from the pin-capacitance deck otherwise.

Above met1 the driver and every tap reach the spine through a via stack, whose resistance from the stack's second contact up and whose pad capacitance, by Magic's terms over the cell, belong to the spine. The spine becomes a ladder of pi, T or L sections between the driver node and each tap node (`tap1` to `tapN`), in memory and as a SPICE subcircuit. Elmore delay is computed per resistor, per capacitor and by nodal analysis (G·m(k) = C·m(k−1)), which also accepts loops. `.venv/bin/udspine spine` (the command is installed in `.venv/bin`, section 1) prints the figures and limits of one spine and writes its ladder under `build/CORNER/spines/ID/`.

## 5 Reports

The reports below are committed under `reports/`. Each names the command and commit that made it, and its command writes a fresh copy under `build/` on every run.

| report | command |
|---|---|
| `reports/cells_tt.md` | `make lib` (written as `build/lib/tt/report.md`) |
| `reports/offgrid_tt.md` | `udspine check offgrid` (written as `build/tt/offgrid.md`) |
| `reports/cells_full_tt.md`, `reports/offgrid_full_tt.md` | `make lib-full` |
| `reports/signoff_full_tt.md` | `make signoff-full`, the last step of `make lib-full` |
| `reports/bench_tt.md` | `make bench` (written as `build/tt/bench.md`) |
| `reports/reset_pulse_tt.md` | `udspine check reset-pulse` (written as `build/tt/reset_pulse.md`) |
| `reports/calibration_tt.md` | `udspine check calibration` (written as `build/tt/calibration.md`) |
| `reports/extraction_tt.md` | `udspine check extraction` (written as `build/tt/extraction.md`) |
| `reports/crosstalk_tt.md`, with `crosstalk_tt_m0.png` to `_m2.png` and their CSV | `udspine check crosstalk` (written under `build/tt/crosstalk/`) |
| `reports/crosstalk_study_tt.md`, with its histograms and CSV | `udspine study crosstalk` (written under `build/tt/crosstalk/`) |
| `reports/playback_tt.md` | `udspine check playback` (written as `build/tt/playback.md`) |
| `reports/lecture_claims.md` | `udspine lecture` (written as `build/lecture_claims.md`) |
| `reports/settings_tt.md` | `udspine study settings` (written as `build/tt/settings.md`) |
| `reports/settings_macro_tt.md` | `udspine study settings --family macro` (written as `build/tt/settings_macro.md`) |
| `reports/macro_tt.md` | `udspine check macro` (written as `build/tt/macro.md`) |
| `reports/macro_study_tt.md` | `udspine study macro` (written as `build/tt/macro_study.md`) |
| `reports/kit_constraints_tt.md`, with a histogram and CSV per kind of constraint | `make lib-full`, which runs `udspine histograms --corner tt --library lib/udspine_full_tt.lib --to reports` |

## 6 Checks of the wire model

`udspine check calibration` lays out twelve wires as generated Magic scripts, one net per file under `build/CORNER/calibration/ID/`: a bare wire, a wire between two neighbours at minimum spacing, and a wire over four dfrtp_1 cells, on each of met1 to met4 at minimum width. Each is extracted flat by Magic, and its resistance between the end labels and its total capacitance are compared with the hand model. The limits are 5% on resistance and 10% on capacitance and on neighbour coupling. The command fails when any figure misses.

`udspine check extraction` lays out the fixed set of spines, one row per file under `build/CORNER/spines/ID/`: dfrtp_1 CLK spines on met1 to met4 at minimum width with 8 and 64 taps, with and without neighbours, one 16-tap met2 spine for each of the other five tap cells, and a clock spine beside dfrtp_1's RESET_B spine at 8 and 64 taps. Each row holds the driver (clkbuf_8) with a 10 um lead, the tap cells at their LEF pitch, a via stack to each pin and the neighbours with their own ports. It is flattened and extracted with extresist, which gives the spine's resistor network between the labels on the via stacks. The network is cut at those labels: what hangs below a tap label stays with the cell, and its resistance to the cell's transistors is reported per tap. The spine's capacitance is the whole net's, less each cell netlist's pin capacitance, spread along the spine by length, and its coupling to each neighbour or to the other spine of a pair is kept as capacitors to that net's nearest node. Each row's networks are written as one subcircuit, `network.sp`, whose ports are the labels in order (`driver`, `tap1` to `tapN`, then `north`, `north1` and the rest of each neighbour, and for a pair `reset_b_driver`, `reset_b_tap1` and so on). The RESET_B spine of the 8-tap pair is driven by buf_2. The 64-tap RESET_B spine is past buf_2's max_capacitance and max_transition, so that pair has clkbuf_8 on both spines, and its CLK lead is 9.5 um to keep the RESET_B lead, which is longer by the CLK driver, inside 20 um. Resistance from the driver node to the far tap node and total capacitance are compared with the hand model within 5% and 10%. A layout that is refused or misses must stand in `signoff/pending` as `extraction:ID`, and a row under which nothing misses must go; the command fails otherwise.

`udspine check crosstalk` runs each 8-tap dfrtp_1 spine with neighbours in ngspice from its driver cell, with the tap cells' netlists at the taps, while the neighbours switch with the spine, stay low, or switch against it. The hand ladder with Miller factors 0, 1 and 2 runs with the same cells. The 50% delay and the 20-80% slew at the driver pin and every tap are compared, and each Miller factor's errors are drawn as a histogram with the CSV beside it. The limit is 10% worst per Miller factor. A miss must stand in `signoff/pending` as `crosstalk:mM`. `udspine study crosstalk` runs the 64-tap spines in the same way, without gating.

`udspine check playback` reduces each extracted spine to the pi model of its driving-point admittance and plays its driver back in ngspice as a ramp behind a resistance, fitted to the cell's own runs into capacitive loads, against the driver cell into the full network with its tap cells. Its set is, for clkbuf_8 and buf_2, the 8- and 64-tap met2 dfrtp_1 spines and an 8-tap spine on each of met1, met3 and met4, each at two input slews off the fit's grid. Each output crossing (20%, 50%, 80%) has its own load: the taps hold their pin's capacitance up to that crossing, measured in bands of a ramp and weighted by the time a resistive drive takes to cross each band. The driver works at the effective capacitance by charge at the 50% crossing for delay and at the 80% crossing for both slew crossings, and each tap is the two-moment transfer of its node from the driver pin. The 50% delay and the 20-80% slew at the driver pin and every tap are compared; the limit is 5% or 2 ps, whichever is larger, on the worst point. This is an accuracy gate: a miss fails the command, names the driver and spine, and leaves them out of what later stages use.

`udspine lecture` measures the wire claims of the lectures in ngspice: lumped and distributed RC delay and slew against the URC element and a 1000-section pi ladder, the Elmore delay of pi and T ladders of 1 to 20 sections, and the number of L sections needed to come within 5% of the distributed line. Every figure is given at 50%, 10-90% and 20-80%. A claim that does not hold is reported as such and does not fail the command.

## 7 Constraints at the macro pins

A macro is a clock and RESET_B pair of dfrtp_1 rows as `udspine check extraction` lays it out, named by its layout (for example `met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2`). Each macro pin drives its own driver cell into its spine: clkbuf_8 on CLK, and on RESET_B buf_2 at 8 taps and clkbuf_8 at 64 (section 6). The extracted pair network keeps the mutual capacitors of the two spines, a dfrtp_1 stands at every tap, and the macro pins D_NEAR and D_FAR drive the first and last tap's D while every other D is tied high. The macro netlist is written as `build/CORNER/macros/ID.spice`, with the ports below.

| port | direction | connects to |
|---|---|---|
| CLK | input | the clock driver (clkbuf_8) |
| RESET_B | input | the RESET_B driver |
| D_NEAR, D_FAR | input | D of tap1 and of the last tap |
| Q_NEAR, Q_FAR | output | Q of tap1 and of the last tap |
| VPWR, VGND | supply | every cell |

`udspine macro ID` finds the figures below at the macro pins of one pair, at the transitions `--clock` (CLK) and `--other` (the RESET_B or D pin a figure constrains, and RESET_B for its pulse), 0.1 ns each by default. Each is bisected to 0.5 ps on the transistor-level row, in which every tap's Q is probed in every run, and the report is written to `build/CORNER/macros/ID.md`.

| figure | constrained pin and edge | cases, worst of which binds |
|---|---|---|
| recovery_rising | RESET_B rise to CLK | |
| removal_rising | RESET_B rise to CLK | |
| min_pulse_width | CLK high, CLK low | every Q rising from reset with D high; the end taps' Q falling from one to D_NEAR and D_FAR low |
| min_pulse_width | RESET_B low | CLK low; CLK high |
| setup_rising | D_NEAR, D_FAR rise and fall to CLK | |
| hold_rising | D_NEAR, D_FAR rise and fall to CLK | Q already holding the captured value; Q taking it at the edge |

The rules are those of the zero-length tables (section 3), applied at every tap, and a step passes only when every tap passes. A clock-to-output delay runs from the macro clock pin, or from the macro RESET_B pin for its pulse, so the 10% allowance is of the macro-pin-to-output delay. The reference of each step uses the same data pattern as the step itself. The tap that fails at the greatest failing value binds, and the report names it with its case.

The direct search starts from a bracket about the model estimate whose half-width is 2 ps plus the estimate's worst measured error of that figure at the nearest tap count, doubled up to four times either way, and a bracket that holds no change of outcome after that is an error naming the estimate. The measured errors are the generated file `data/estimate_errors_tt.csv`, which `udspine study macro` writes. A figure of several cases searches first the case that the estimate finds binding, and tries each other case at the value found, searching it only where it fails there. The estimate searches one bare dfrtp_1 on each tap that can bind: the D pin's own tap, or both ends and every tap where the modelled arrivals turn. The first tap's search starts from the zero-length constraint moved by the driver model's arrivals at that tap, and each later tap is tried at the greatest value so far. The tap cell's CLK and RESET_B come from one ngspice run of both driver cells' netlists, each into the pi model of its spine with the mutual capacitance joined between their far ends, and each tap's waveform follows by its two-moment transfer from the driver pin. The estimate is the greatest over those taps. Without the mutual capacitance each pi model grounds it. A pulse that does not pass the cell's input threshold at a tap is refused by the estimate as a fail; one that passes it and peaks short of the band of its rail is kept, and the report notes it as a triangle. Beside both stands the users' present method: the zero-length constraint of `lib/udspine_full_tt.lib` at the macro-pin transitions plus the far-tap Elmore delay of the spine whose lateness makes the constraint larger (RESET_B for recovery, CLK for removal and hold, none for setup and pulse widths).

`udspine check macro` runs every figure of the 8-tap pair and recovery and the CLK high pulse width of the 64-tap pair, at 0.1/0.1 ns, and fails when a figure is not found or recovery plus removal or setup plus hold is not positive. `udspine study macro` runs every figure of both pairs at 0.35/0.7 ns and of the 64-tap pair at 0.1/0.1 ns. The macro row deck forms a simulator-settings family of its own (section 1), chosen by `udspine study settings --family macro`.

## 8 Other commands

`udspine check reset-pulse` runs short RESET_B pulses on dfrtp_1 and reports whether each meets the delay-only pulse rule and whether Q keeps its new state. `make bench` builds dfrtp_1's recovery and removal tables with the predicted brackets and with the earlier neighbour seeds, without the cache, and then bisects every point of the predicted tables plainly over a 400 ps bracket; it prints the transients per point, the seconds per table, the longest session and the largest difference from plain bisection of each. `udspine histograms` looks each dfrtp_1 constraint of a written library up at the kit's own index points, bilinearly or, on a pulse-width table, linearly, and gives the error against the kit's table of the corner per constraint and as one histogram per kind (setup, hold, recovery, removal, min_pulse_width). A constraint held by one library only is listed, and a missing or garbled library or a table of another shape fails the command. `udspine verdict` writes what `signoff run` printed for the full library as a report, with the command and commit of the run and of the library, and fails unless the last line is `SIGNOFF PASS`. `udspine --help` lists the subcommands.
