* udspine clock and RESET_B pair network, written by hand
* ------------------------------------------------------------------------------
* macro_pair.sp  8-tap clock and RESET_B pair network
* ------------------------------------------------------------------------------
.subckt spine driver tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 reset_b_driver reset_b_tap1 reset_b_tap2 reset_b_tap3 reset_b_tap4 reset_b_tap5 reset_b_tap6 reset_b_tap7 reset_b_tap8

* clock net
r1 driver tap1 13.3
r2 tap1 tap2 8.1
r3 tap2 tap3 8.1
r4 tap3 tap4 8.1
r5 tap4 tap5 8.1
r6 tap5 tap6 8.1
r7 tap6 tap7 8.1
r8 tap7 tap8 12.6
c1 driver 0 4.2e-16
c2 tap1 0 7.8e-16
c3 tap2 0 7.8e-16
c4 tap3 0 7.8e-16
c5 tap4 0 7.8e-16
c6 tap5 0 7.8e-16
c7 tap6 0 7.8e-16
c8 tap7 0 7.8e-16
c9 tap8 0 5.1e-16

* RESET_B net
r9 reset_b_driver reset_b_tap1 16.9
r10 reset_b_tap1 reset_b_tap2 8.1
r11 reset_b_tap2 reset_b_tap3 8.1
r12 reset_b_tap3 reset_b_tap4 8.1
r13 reset_b_tap4 reset_b_tap5 8.1
r14 reset_b_tap5 reset_b_tap6 8.1
r15 reset_b_tap6 reset_b_tap7 8.1
r16 reset_b_tap7 reset_b_tap8 8.1
c10 reset_b_driver 0 5.3e-16
c11 reset_b_tap1 0 7.5e-16
c12 reset_b_tap2 0 7.5e-16
c13 reset_b_tap3 0 7.5e-16
c14 reset_b_tap4 0 7.5e-16
c15 reset_b_tap5 0 7.5e-16
c16 reset_b_tap6 0 7.5e-16
c17 reset_b_tap7 0 7.5e-16
c18 reset_b_tap8 0 3.9e-16

* coupling between the nets
c19 driver reset_b_driver 4.4e-16
c20 tap4 reset_b_tap4 8.1e-16
c21 tap8 reset_b_tap8 4.1e-16
.ends spine
