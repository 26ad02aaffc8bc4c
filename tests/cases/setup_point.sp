* udspine setup of a flop at one point, apart from the project's decks
* ------------------------------------------------------------------------------
* setup_point.sp  D settled, just past and just short of setup
* ------------------------------------------------------------------------------
.include "{models}"
.include "{netlist}"
.temp {temp}

* supplies
vvgnd vgnd 0 0
vvnb  vnb  0 0
vvpb  vpb  0 {vdd}
vvpwr vpwr 0 {vdd}

* RESET_B rises at 0.3 ns, CLK captures D low at 1 ns and is measured at 5 ns
vreset   reset_b   0 pwl(0 0 0.3n 0 0.32n {vdd})
vclk     clk       0 pwl({clock})
vsettled d_settled 0 pwl({settled})
vlate    d_late    0 pwl({late})
vshort   d_short   0 pwl({short})

* flops and loads
xsettled {settled_ports} {cell}
xlate    {late_ports} {cell}
xshort   {short_ports} {cell}
csettled q_settled 0 {load_farad}
clate    q_late    0 {load_farad}
cshort   q_short   0 {load_farad}

.option klu reltol=1e-4
.control
tran 1p 7n 0 5p
meas tran delay_settled trig v(clk) val={vin} rise=2 targ v(q_settled) val={vout} rise=1
meas tran delay_late    trig v(clk) val={vin} rise=2 targ v(q_late)    val={vout} rise=1
meas tran delay_short   trig v(clk) val={vin} rise=2 targ v(q_short)   val={vout} rise=1
quit
.endc
.end
