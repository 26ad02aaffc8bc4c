# Sign-off of lib/udspine_full_tt.lib

Made by `signoff run signoff/udspine_full.toml` at commit 90eecbee3c66, on the library that `udspine lib --corner tt --full` wrote at commit 880676047574.

The verdict is `SIGNOFF PASS udspine_full: 5 passed; not applicable: spec, rebuilt, goals, faults`.

The SHA-256 of the library judged is `cb62e89c94899a916f37bd2ea6d7cd26b93fdb72935f0037345934eb8a065c41`.

## 1 Output

The run printed the lines below.

```
signoff 1.6c: udspine_full (models, sky130hd); logs in build/signoff/udspine_full
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         1 of 1 items passed, 0 s
PASS  liberty      13 of 13 items passed, 1 s
PASS  reference    1 of 1 items passed, 2 s
        note: corner tt: constraints, whose definitions vary, are 9% from the kit's at the median and are not judged here
PASS  logic        3 of 3 items passed, 4 s
PASS  arcs         42 of 42 items passed, 7 s
        note: compared only roughly, so a tighter bound is the project's to prove: setup, hold, recovery, removal, pulse, capacitance
N/A   goals        kit_median_error_tt_constraints_pct = 9.3887, with no bound; no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF PASS udspine_full: 5 passed; not applicable: spec, rebuilt, goals, faults
```
