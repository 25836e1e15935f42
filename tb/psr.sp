LEAST macro: reads under 100 mV of supply ripple at 100 MHz, then on a quiet supply at its mean
.include cells/lst_column.sp
.include cells/lst_macro.sp
.include tb/drivers.sp
.include tb/stim/psr.sp
.include tb/stim/ic_checker.sp

* ripple from vdd to vdd + ripple_amp with 200 ps edges, from power-on, so the bias wakes under
* it at the PD release (51 ns); the clock period of 21.25 ns steps its phase. The defaults are
* the specification's 100 mV at 100 MHz; make psr-sweep sets others with signoff's --at (the edge
* stays 200 ps, so a 2 ns period is a trapezoid of 0.8 ns flats)
.param ripple_amp=0.1 ripple_period=10n ripple_edge=0.2n
.csparam ripple_amp={ripple_amp}
vsupply vdd_source 0 pulse({vdd} {vdd+ripple_amp} 0.3n {ripple_edge} {ripple_edge} {ripple_period/2-ripple_edge} {ripple_period})
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 10.525n 21.25n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 0 51n 0 51.1n {vdd})

.save v(vio) v(clk) v(rdy) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xmacro.se) v(xmacro.xcol0.vb) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 0.25n 435n 0 0.25n uic
wrdata psr_ripple.dat v(vio) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.xcol0.vb) v(vdd)
* the quiet run sits at the ripple's mean
let quiet = @vio[dc] + ripple_amp / 2
alter @vsupply[pulse] = [ $&quiet $&quiet 0 2e-10 2e-10 4.8e-9 1e-8 ]
tran 0.25n 435n 0 0.25n uic
wrdata psr_quiet.dat v(vio) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.xcol0.vb) v(vdd)
.endc
.end
