<!--
------------------------------------------------------------------------------
README.md  udspine set-up and use
------------------------------------------------------------------------------
-->
# udspine

udspine characterises the boundary timing of sky130 macros whose clock and asynchronous reset or set pins run along long spines to rows of sky130_fd_sc_hd flops. Every number it writes comes from its own ngspice runs on the installed kit. The first release characterises the kit cells at zero spine length: sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_8 and sky130_fd_sc_hd__dfrtp_1 at the tt corner, with dfrtp_1's recovery and removal found by bisection.

## 1 Set-up

Two commands set up, build and check the project. Each creates the virtual environment `.venv` when it is missing.

```
make lib
make test
```

`make lib` characterises the default sample at tt and writes `build/lib/tt/udspine_cells_tt.lib` with a short report, `build/lib/tt/report.md`. `make test` builds the library, runs the pytest suite, the off-grid constraint check `udspine check offgrid`, and then `signoff run signoff/udspine.toml`. Results are cached in `build/cache/` by the complete input of each ngspice session, so a second run simulates only what changed.

## 2 Tools

The project needs the machine's tools below. The Python packages come from PyPI into `.venv`; every package named in the requirements is served there, and where one is not, the nearest package that is served is used and named here.

| tool | used for |
|---|---|
| ngspice | every simulation, one session per table, in pipe mode |
| Magic | cell extraction, called by `signoff extract` |
| OpenSTA | reading the written Liberty, in the sign-off |
| Yosys | reading the written Liberty, in the sign-off |
| signoff | the project's sign-off |

`signoff` is the project's sign-off. Only the last line `SIGNOFF PASS` of `signoff run signoff/udspine.toml` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists every part not built yet.

## 3 Outputs

The library holds the cells, arcs and tables below, all from ngspice at tt (1.80 V, 25 C) on the C-extracted netlists that `signoff extract` writes.

| cell | arcs and tables |
|---|---|
| sky130_fd_sc_hd__buf_2 | A to X delay and slew, pin capacitance |
| sky130_fd_sc_hd__clkbuf_8 | A to X delay and slew, pin capacitance |
| sky130_fd_sc_hd__dfrtp_1 | CLK to Q (rising_edge), RESET_B to Q (clear), recovery_rising and removal_rising of RESET_B to CLK, pin capacitance |

Delay and slew tables start from the kit's index values and gain midpoints where a lookup between points errs by more than half of 5% or 2 ps. Constraint tables start from the kit's seven-point transition index and gain midpoints where a fresh search between points differs from the lookup by more than 1.5 ps, half of the 3 ps limit of the off-grid check. Recovery passes while CLK-to-Q is within 10% (violation_delay_degrade_pct) of its undisturbed value, and removal passes while Q stays within 10% of its rail and the next edge still captures. Each point is bisected to 0.5 ps. `lib/udspine_cells_tt.lib` is the committed sample, and the sign-off compares it with the one just built.

## 4 Reports

The reports below are committed under `reports/`. Each names the command and commit that made it, and its command writes a fresh copy under `build/` on every run.

| report | command |
|---|---|
| `reports/cells_tt.md` | `make lib` (written as `build/lib/tt/report.md`) |
| `reports/offgrid_tt.md` | `udspine check offgrid` (written as `build/tt/offgrid.md`) |
| `reports/bench_tt.md` | `make bench` (written as `build/tt/bench.md`) |
| `reports/reset_pulse_tt.md` | `udspine check reset-pulse` (written as `build/tt/reset_pulse.md`) |

## 5 Other commands

`udspine check reset-pulse` runs short RESET_B pulses on dfrtp_1 and reports whether each meets the delay-only pulse rule and whether Q keeps its new state. `make bench` prints the transients per point and the seconds per table of dfrtp_1's recovery table, against a plain bisection over a 400 ps bracket on the same points. `udspine --help` lists the subcommands.
