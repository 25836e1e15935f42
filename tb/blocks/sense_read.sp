sense path: bias start-up from power-down, then a read 1, a read 0 and a read 1 at 50 MHz
.include cells/lst_column.sp

* supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* bias current: nfet mirror sinking 40 uA, 0.5 pF of pin
vbench bench 0 {vdd}
iref bench mirror_in 40u
xmirror_in mirror_in mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
vpin ibias pin_sense 0
xmirror_out pin_sense mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cpin ibias 0 0.5p

* bias enable from a kit inverter: power-down until 50 ns
vbe_in be_in 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
xbe_drv be_in 0 0 vdd vdd be sky130_fd_sc_hd__inv_2
xibias ibias be be_n pbias bok vdd 0 lst_ibias
xreplica pbias be be_n refp vdd 0 lst_replica

* estimated load: the other 15 columns and the dummy column on pbias, refp and be_n
xload_pbias0 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias1 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias2 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias3 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias4 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias5 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_refp vdd refp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload_be_n be_n 0 0.2p

* read wordlines from kit inverters, each with the other 15 cells of its row and wire
* word 0 holds 1, word 1 holds 0: read 1 at 150 ns, read 0 at 170 ns, read 1 at 190 ns
vwl0 in0 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd})
vwl1 in1 0 pwl(0 {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd})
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

.save v(vdd) v(be) v(bok) v(pbias) v(refp) v(ibias) v(out) v(rwl0) v(rwl1) i(vsupply) i(vpin)
.save v(xcolumn.vb) v(xcolumn.rbl) v(xcolumn.a) v(xcolumn.y) v(xreplica.rbl)
.save @m.xcolumn.xbias.xm5.msky130_fd_pr__pfet_01v8[id] @m.xcolumn.xref.msky130_fd_pr__pfet_01v8[id]
.save @m.xreplica.xcell.xrd_q.msky130_fd_pr__nfet_01v8[id]

.control
tran 20p 220n
let half = v(vdd)[0] / 2

* power-down currents, supply and pin apart
meas tran i_supply_pd avg i(vsupply) from=20n to=45n
meas tran i_pin avg i(vpin) from=20n to=45n
meas tran i_supply_awake avg i(vsupply) from=120n to=145n

* start-up: bok, and vb within 5 mV of its level before the reads
meas tran t_be when v(be) = $&half rise=1
meas tran t_bok when v(bok) = $&half rise=1
meas tran vb_awake find v(xcolumn.vb) at=145n
let vb_off = abs(v(xcolumn.vb) - vb_awake) gt 5m
let vb_early = time lt 145n
let t_off = time * vb_off * vb_early
let t_settle = vecmax(t_off)

* operating point before the reads
meas tran op_vb find v(xcolumn.vb) at=145n
meas tran op_rbl find v(xcolumn.rbl) at=145n
meas tran op_a find v(xcolumn.a) at=145n
meas tran op_y find v(xcolumn.y) at=145n
meas tran op_pbias find v(pbias) at=145n
meas tran op_refp find v(refp) at=145n
meas tran op_rbl_replica find v(xreplica.rbl) at=145n
meas tran op_ib find @m.xcolumn.xbias.xm5.msky130_fd_pr__pfet_01v8[id] at=145n
meas tran op_iref find @m.xcolumn.xref.msky130_fd_pr__pfet_01v8[id] at=145n
meas tran op_iread find @m.xreplica.xcell.xrd_q.msky130_fd_pr__nfet_01v8[id] at=145n

* reads: wordline 50 % to out 50 %
meas tran t_read1 trig v(rwl0) val=$&half rise=1 targ v(out) val=$&half rise=1 td=140n
meas tran t_recover trig v(rwl0) val=$&half fall=1 targ v(out) val=$&half fall=1 td=140n
meas tran t_rwl1 when v(rwl1) = $&half rise=1 td=140n
meas tran t_out_fall when v(out) = $&half fall=1 td=140n
meas tran out_read0_max max v(out) from=172n to=180n
meas tran t_read1_again trig v(rwl0) val=$&half rise=2 targ v(out) val=$&half rise=2 td=140n

if ( t_bok > t_be ) and ( t_settle > t_be ) and ( t_read1 > 0 ) and ( t_recover > 0 ) and ( t_read1_again > 0 ) and ( t_out_fall > 0 )
  let i_pd_na = -i_supply_pd * 1e9
  let i_pin_pd_na = i_pin * 1e9
  let t_bok_ns = ( t_bok - t_be ) * 1e9
  let t_vb_settle_ns = ( t_settle - t_be ) * 1e9
  let t_read1_ns = t_read1 * 1e9
  let t_read1_again_ns = t_read1_again * 1e9
  let t_recover_ns = t_recover * 1e9
  let t_read0_ns = ( t_out_fall - t_rwl1 ) * 1e9
  let i_b_ua = op_ib * 1e6
  let i_ref_ua = op_iref * 1e6
  let i_read_ua = op_iread * 1e6
  echo "t_read1_ns = $&t_read1_ns"
  echo "t_read0_ns = $&t_read0_ns"
  echo "t_read1_again_ns = $&t_read1_again_ns"
  echo "t_recover_ns = $&t_recover_ns"
  echo "out_read0_max_v = $&out_read0_max"
  echo "t_bok_ns = $&t_bok_ns"
  echo "t_vb_settle_ns = $&t_vb_settle_ns"
  let i_awake_ua = -i_supply_awake * 1e6
  echo "i_pd_na = $&i_pd_na"
  echo "i_awake_ua = $&i_awake_ua"
  echo "i_pin_pd_na = $&i_pin_pd_na"
  echo "vb_v = $&op_vb"
  echo "rbl_v = $&op_rbl"
  echo "rbl_replica_v = $&op_rbl_replica"
  echo "a_v = $&op_a"
  echo "y_v = $&op_y"
  echo "pbias_v = $&op_pbias"
  echo "refp_v = $&op_refp"
  echo "i_b_ua = $&i_b_ua"
  echo "i_read_ua = $&i_read_ua"
  echo "i_ref_ua = $&i_ref_ua"
else
  echo "sense read measure failed"
end
.endc
.end
