* udspine 8-tap pair recovery at the macro pins, apart from the project's decks
* ------------------------------------------------------------------------------
* macro_recovery.sp  RESET_B released early, just past and short of recovery
* ------------------------------------------------------------------------------
.include "{models}"
.include "{flop}"
.include "{clock_driver}"
.include "{reset_driver}"
.include "{network}"
.temp {temp}

* supply
vvpwr vpwr 0 {vdd}

* three macros: RESET_B released long before CLK, at the written recovery plus 0.1 ps, and 0.6 ps short
{macros}

.option klu reltol=1e-4 trtol=0.15 chgtol=1e-16
.control
tran 1p {tstop}n 0 20p
{measures}
quit
.endc
.end
