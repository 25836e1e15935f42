LEAST macro copy of two columns: start-up from every node at 0 V, with PD low and with PD high, and with the IBIAS pin open
.include cells/lst_column.sp
.include tb/lst_macro_narrow.sp
.include tb/drivers_narrow.sp
.include tb/stim/startup.sp

* every node starts at 0 V (uic, no initial condition); the supplies and the pin reference ramp
* from 0 over {ramp} and RST_N rises at 25 ns, 5 ns before the second CLK rise
* run pdlow: PD low from power-on; run pdhigh: PD high from power-on, falling 5 ns after the CLK
* rise at 50 ns; run nopin: the IBIAS pin open, PD low from power-on, then high from 3 ns after
* the CLK rise at 150 ns to 5 ns after the one at 270 ns, a wake-up from power-down
.param ramp = 20n
.param pin = 1
.param pdhigh = 0
.param pdlate = 0
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
vlogic vddl_source 0 pwl(0 0 {ramp} {vdd})
vio vio 0 pwl(0 0 {ramp} {vdd})
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 {vdd * (1 - pdhigh)} 55n {vdd * (1 - pdhigh)} 55.1n {vdd}
+ 153n {vdd} 153.1n {vdd * (1 - pdlate)} 275n {vdd * (1 - pdlate)} 275.1n {vdd})

.save v(vio) v(clk) v(rdy) v(pd) v(q0) v(q1) v(xmacro.cken) v(xmacro.be) v(xmacro.bok)
+ v(xmacro.se) v(xmacro.pbias) v(xmacro.refp) v(xmacro.xcol0.vb) v(xmacro.xtiming.dout)

* steps of up to 2 ns: the bench counts reads, bits, edges and samples and measures no time
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 630n 0 2n uic
wrdata startup_pdlow.dat v(vio) v(clk) v(rdy) v(pd) v(q0) v(q1) v(xmacro.cken) v(xmacro.be) v(xmacro.bok) v(xmacro.se) v(xmacro.pbias) v(xmacro.refp) v(xmacro.xcol0.vb) v(xmacro.xtiming.dout)
alterparam pdhigh = 1
reset
tran 0.5n 630n 0 2n uic
wrdata startup_pdhigh.dat v(vio) v(clk) v(rdy) v(pd) v(q0) v(q1) v(xmacro.cken) v(xmacro.be) v(xmacro.bok) v(xmacro.se) v(xmacro.pbias) v(xmacro.refp) v(xmacro.xcol0.vb) v(xmacro.xtiming.dout)
alterparam pdhigh = 0
alterparam pdlate = 1
alterparam pin = 0
reset
tran 0.5n 500n 0 2n uic
wrdata startup_nopin.dat v(vio) v(clk) v(rdy) v(pd) v(q0) v(q1) v(xmacro.cken) v(xmacro.be) v(xmacro.bok) v(xmacro.se) v(xmacro.pbias) v(xmacro.refp) v(xmacro.xcol0.vb) v(xmacro.xtiming.dout)
.endc
.end
