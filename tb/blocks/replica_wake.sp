lst_ibias and lst_replica: REFP's settling after power-down with two loads on the replica's read bitline

vsupply vdd 0 {vdd}

* bias current: nfet mirror sinking 10 uA, 0.5 pF of pin
vbench bench 0 {vdd}
iref bench mirror_in 10u
xmirror_in mirror_in mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ibias mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin ibias 0 0.5p

* released at 50 ns through a kit inverter
vbe_in be_in 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
xbe_drv be_in 0 0 vdd vdd be sky130_fd_sc_hd__inv_2
xibias ibias be be_n pbias bok vdd 0 lst_ibias
xreplica pbias be be_n refp vdd 0 lst_replica

* sixteen columns and the dummy on the lines, each as tb/blocks/line_loads.sp gives it
cline_pbias pbias vdd 8.3p
cline_refp refp vdd 366f

* the replica's read bitline: its own 7.2 fF, then a drawn column's 56.3 fF
.param extra=0
cextra xreplica.rbl 0 {extra}

.control
save v(refp) v(pbias) v(xreplica.rbl)
tran 0.5n 1550n
let refp_end = -1
meas tran refp_end avg v(refp) from=1450n to=1550n
let refp_drift = -1
meas tran refp_drift pp v(refp) from=1450n to=1550n
let t7 = -1
meas tran t7 when v(refp)=refp_end+2m fall=last
wrdata replica_wake_7f.txt v(refp) v(pbias) v(xreplica.rbl)
set first = "$&t7"
set drift = "$&refp_drift"
alterparam extra=49.1f
reset
tran 0.5n 1550n
let refp_end56 = -1
meas tran refp_end56 avg v(refp) from=1450n to=1550n
let t56 = -1
meas tran t56 when v(refp)=refp_end56+2m fall=last
wrdata replica_wake_56f.txt v(refp) v(pbias) v(xreplica.rbl)
let t7 = $first
let refp_drift = $drift
if (t7 > 0) & (t56 > 0) & (refp_drift >= 0)
  let refp_settle_7f_ns = 1e9 * (t7 - 50n)
  let refp_settle_56f_ns = 1e9 * (t56 - 50n)
  let refp_drift_mv = 1e3 * refp_drift
  print refp_settle_7f_ns refp_settle_56f_ns refp_drift_mv
end
.endc
.end
