sense path under supply ripple: 100 mV pk-pk, 100 MHz, 200 ps edges, from vdd to vdd + 0.1 V
.include cells/lst_column.sp

* supply through 1 ohm
* ripple from 150 ns on; reads of 1 and 0 during it
vsupply supply 0 pulse({vdd} {vdd+0.1} 150n 0.2n 0.2n 4.8n 10n)
rsupply supply vdd 1

* bias current: nfet mirror sinking 40 uA, 0.5 pF of pin
vbench bench 0 {vdd}
iref bench mirror_in 40u
xmirror_in mirror_in mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
vpin ibias pin_sense 0
xmirror_out pin_sense mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cpin ibias 0 0.5p

* bias enable from a kit inverter: power-down until 10 ns
vbe_in be_in 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
xbe_drv be_in 0 0 vdd vdd be sky130_fd_sc_hd__inv_2
xibias ibias be be_n pbias bok vdd 0 lst_ibias
xreplica pbias be be_n refp vdd 0 lst_replica

* estimated load: the other 15 columns and the dummy column on pbias (90 um2 of gate each), refp
* and be_n
xload_pbias0 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias1 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias2 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias3 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias4 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias5 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias6 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias7 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_refp vdd refp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload_be_n be_n 0 0.2p

* read wordlines from kit inverters, each with the other 15 cells of its row and wire
* word 0 holds 1, word 1 holds 0: read 1 at 230 ns, read 0 at 250 ns
vwl0 in0 0 pwl(0 {vdd} 230n {vdd} 230.1n 0 240n 0 240.1n {vdd})
vwl1 in1 0 pwl(0 {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd})
xwl0 in0 0 0 vdd vdd rwl0 sky130_fd_sc_hd__inv_2
xwl1 in1 0 0 vdd vdd rwl1 sky130_fd_sc_hd__inv_2
cwl0 rwl0 0 75f
cwl1 rwl1 0 75f
xcolumn rwl0 rwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wblb 0 be be_n pbias refp out vdd 0 lst_column
* next stage: latch input and strobe gate
cout out 0 5f
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0
.ic v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd}
.ic v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd}
.ic v(xcolumn.xcell3.q)=0 v(xcolumn.xcell3.qb)={vdd}
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)={vdd}
.ic v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)={vdd}
.ic v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)={vdd}
.ic v(xcolumn.xcell7.q)=0 v(xcolumn.xcell7.qb)={vdd}
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)={vdd}
.ic v(xcolumn.xcell9.q)=0 v(xcolumn.xcell9.qb)={vdd}
.ic v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)={vdd}
.ic v(xcolumn.xcell11.q)=0 v(xcolumn.xcell11.qb)={vdd}
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)={vdd}
.ic v(xcolumn.xcell13.q)=0 v(xcolumn.xcell13.qb)={vdd}
.ic v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)={vdd}
.ic v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}

.save v(vdd) v(pbias) v(refp) v(out) v(rwl0) v(rwl1) v(xcolumn.vb) v(xcolumn.y) v(bok)
+ v(xcolumn.a) v(xcolumn.rbl) v(xcolumn.xbias.vg) v(xcolumn.xbias.vm) v(xcolumn.xbias.vc)

.control
tran 20p 270n
wrdata wave.txt v(vdd) v(xcolumn.vb) v(xcolumn.xbias.vg) v(xcolumn.xbias.vm) v(xcolumn.xbias.vc) v(xcolumn.a) v(xcolumn.y) v(xcolumn.rbl) v(out) v(pbias)
let half = v(vdd)[0] / 2
meas tran vb_max max v(xcolumn.vb) from=170n to=270n
meas tran vb_min min v(xcolumn.vb) from=170n to=270n
let line = v(vdd) - v(pbias)
meas tran vsg_max max line from=170n to=270n
meas tran vsg_min min line from=170n to=270n
meas tran vdd_max max v(vdd) from=170n to=270n
meas tran vdd_min min v(vdd) from=170n to=270n
meas tran bok_low min v(bok) from=170n to=270n
meas tran t_read1 trig v(rwl0) val=$&half rise=1 targ v(out) val=$&half rise=1 td=225n
meas tran out_read0_max max v(out) from=254n to=260n
if ( vdd_max - vdd_min > 0.09 ) and ( t_read1 > 0 ) and ( bok_low > $&half )
  let vb_pp_mv = ( vb_max - vb_min ) * 1e3
  let vsg_pp_mv = ( vsg_max - vsg_min ) * 1e3
  let t_read1_ns = t_read1 * 1e9
  echo "vb_pp_mv = $&vb_pp_mv"
  echo "pbias_vsg_pp_mv = $&vsg_pp_mv"
  echo "t_read1_ripple_ns = $&t_read1_ns"
  echo "out_read0_max_v = $&out_read0_max"
else
  echo "ripple measure failed"
end
.endc
.end
