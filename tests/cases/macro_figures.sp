* udspine 8-tap pair at the macro pins, apart from the project's decks
* ------------------------------------------------------------------------------
* macro_figures.sp  macros about one written figure, every Q written out
* ------------------------------------------------------------------------------
.include "{models}"
.include "{flop}"
.include "{clock_driver}"
.include "{reset_driver}"
.include "{network}"
.temp {temp}

* supply
vvpwr vpwr 0 {vdd}

* one macro a case: the reference, the written figure a step past, and a step short
{macros}

.option klu reltol=1e-4 trtol=0.15 chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
tran 1p {tstop}n 0 20p
wrdata outputs.txt {vectors}
quit
.endc
.end
