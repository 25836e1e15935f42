LEAST macro copy of two columns: power-down entered at eight phases of the clock, accesses refused with RDY low
.include cells/lst_column.sp
.include tb/lst_macro_narrow.sp
.include tb/drivers_narrow.sp
.include tb/stim/pdphase.sp
.include tb/stim/ic_narrow.sp

* PD (tb/stim/pdphase.sp) high from power-on to 51 ns, then raised 0.5, 3, 5.5 ... 18 ns after the
* CLK rise of cycles 14, 28 ... 112, and released 5 ns after the rise five cycles later
.param ramp = 0.1n
.param pin = 1
vsupply vdd_source 0 {vdd}
vlogic vddl_source 0 {vdd}
vio vio 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)

.save v(vio) v(clk) v(rdy) v(pd) v(q0) v(q1) v(xmacro.cken) v(xmacro.se) v(xmacro.be)
+ v(xmacro.bok) v(xmacro.pbias) v(xmacro.xcol0.vb)

* steps of up to 2 ns: the bench counts words, bits and edges and measures no time
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 2860n 0 2n uic
wrdata pdphase.dat v(vio) v(clk) v(rdy) v(pd) v(q0) v(q1) v(xmacro.cken) v(xmacro.se) v(xmacro.be) v(xmacro.bok) v(xmacro.pbias) v(xmacro.xcol0.vb)
.endc
.end
