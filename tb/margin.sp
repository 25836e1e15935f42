sense margin: added read-bitline current that flips the decision, one column per case
.include cells/lst_column.sp
* operating-point guess (make nodesets)
.include tb/stim/margin_nodeset.sp

* supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* bias current: nfet mirror sinking 40 uA, 0.5 pF of pin
vbench bench 0 {vdd}
iref bench mirror_in 40u
xmirror_in mirror_in mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmirror_out ibias mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cpin ibias 0 0.5p
vbe be 0 {vdd}
xibias ibias be be_n pbias bok vdd 0 lst_ibias
xreplica pbias be be_n refp vdd 0 lst_replica

* read 1: word 0 holds 1 and is selected, the other 15 hold 0
vselect select 0 {vdd}
xone select 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl1 wblb1 0 be be_n pbias refp out1 vdd 0 lst_column
iadd1 0 xone.rbl pwl(0 -6u 10n -6u 130n 30u 250n -6u)
cout1 out1 0 5f

* read 0: word 0 holds 0 and is selected, the other 15 hold 1 and leak
xzero select 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl0 wblb0 0 be be_n pbias refp out0 vdd 0 lst_column
iadd0 xzero.rbl 0 pwl(0 -6u 10n -6u 130n 30u 250n -6u)
cout0 out0 0 5f

.ic v(xone.xcell0.q)={vdd} v(xone.xcell0.qb)=0
.ic v(xzero.xcell0.q)=0 v(xzero.xcell0.qb)={vdd}
.ic v(xone.xcell1.q)=0 v(xone.xcell1.qb)={vdd}
.ic v(xzero.xcell1.q)={vdd} v(xzero.xcell1.qb)=0
.ic v(xone.xcell2.q)=0 v(xone.xcell2.qb)={vdd}
.ic v(xzero.xcell2.q)={vdd} v(xzero.xcell2.qb)=0
.ic v(xone.xcell3.q)=0 v(xone.xcell3.qb)={vdd}
.ic v(xzero.xcell3.q)={vdd} v(xzero.xcell3.qb)=0
.ic v(xone.xcell4.q)=0 v(xone.xcell4.qb)={vdd}
.ic v(xzero.xcell4.q)={vdd} v(xzero.xcell4.qb)=0
.ic v(xone.xcell5.q)=0 v(xone.xcell5.qb)={vdd}
.ic v(xzero.xcell5.q)={vdd} v(xzero.xcell5.qb)=0
.ic v(xone.xcell6.q)=0 v(xone.xcell6.qb)={vdd}
.ic v(xzero.xcell6.q)={vdd} v(xzero.xcell6.qb)=0
.ic v(xone.xcell7.q)=0 v(xone.xcell7.qb)={vdd}
.ic v(xzero.xcell7.q)={vdd} v(xzero.xcell7.qb)=0
.ic v(xone.xcell8.q)=0 v(xone.xcell8.qb)={vdd}
.ic v(xzero.xcell8.q)={vdd} v(xzero.xcell8.qb)=0
.ic v(xone.xcell9.q)=0 v(xone.xcell9.qb)={vdd}
.ic v(xzero.xcell9.q)={vdd} v(xzero.xcell9.qb)=0
.ic v(xone.xcell10.q)=0 v(xone.xcell10.qb)={vdd}
.ic v(xzero.xcell10.q)={vdd} v(xzero.xcell10.qb)=0
.ic v(xone.xcell11.q)=0 v(xone.xcell11.qb)={vdd}
.ic v(xzero.xcell11.q)={vdd} v(xzero.xcell11.qb)=0
.ic v(xone.xcell12.q)=0 v(xone.xcell12.qb)={vdd}
.ic v(xzero.xcell12.q)={vdd} v(xzero.xcell12.qb)=0
.ic v(xone.xcell13.q)=0 v(xone.xcell13.qb)={vdd}
.ic v(xzero.xcell13.q)={vdd} v(xzero.xcell13.qb)=0
.ic v(xone.xcell14.q)=0 v(xone.xcell14.qb)={vdd}
.ic v(xzero.xcell14.q)={vdd} v(xzero.xcell14.qb)=0
.ic v(xone.xcell15.q)=0 v(xone.xcell15.qb)={vdd}
.ic v(xzero.xcell15.q)={vdd} v(xzero.xcell15.qb)=0

.control
* triangle ramps of added current from -6 to 30 uA at 0.3 uA/ns, so a wrong decision shows as a
* negative margin; tb/measure.tcl takes each flip as the mean of the crossing on the way up and on
* the way down, which cancels the comparator's lag. Steps of up to 0.5 ns hold each margin within
* 0.013 uA of 0.2 ns steps, about a fifth of the 0.06 uA that one 0.2 ns step of the ramp spans
set wr_singlescale
set wr_vecnames
tran 0.2n 250n 0 0.5n
wrdata margin.dat v(vdd) v(out1) v(out0)
.endc
.end
