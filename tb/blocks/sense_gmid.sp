gm/id and id/w of the sense path's device types, at the densities the sizes use
vgate gate 0 0
vsupply vdd 0 {vdd}
egate_p gate_p vdd gate 0 -1
vdrain_n1 drain_n1 0 0.4
vdrain_n2 drain_n2 0 0.4
vdrain_p1 drain_p1 vdd -0.4
xn_half drain_n1 gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_one drain_n2 gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_one drain_p1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
dc vgate 0 1.6 2m
* currents per um of width
let n_half = abs(i(vdrain_n1)) / 2
let n_one = abs(i(vdrain_n2)) / 2
let p_one = abs(i(vdrain_p1)) / 2
let gmid_n_half = deriv(n_half) / n_half
let gmid_n_one = deriv(n_one) / n_one
let gmid_p_one = deriv(p_one) / p_one
* m2, m4: 5 uA/um at l 0.5
meas dc vgs_m2 when n_half = 5u
meas dc gmid_m2 find gmid_n_half when n_half = 5u
* m1, m3: 2.5 to 5 uA/um at l 1
meas dc vgs_m1 when n_one = 3.75u
meas dc gmid_m1 find gmid_n_one when n_one = 3.75u
* m0, m5, m6, m8, ms: 1 uA/um at l 1
meas dc vsg_m5 when p_one = 1u
meas dc gmid_m5 find gmid_p_one when p_one = 1u
if ( vgs_m2 > 0 ) and ( vgs_m1 > 0 ) and ( vsg_m5 > 0 )
  echo "vgs_m2_v = $&vgs_m2"
  echo "gmid_m2 = $&gmid_m2"
  echo "vgs_m1_v = $&vgs_m1"
  echo "gmid_m1 = $&gmid_m1"
  echo "vsg_m5_v = $&vsg_m5"
  echo "gmid_m5 = $&gmid_m5"
else
  echo "gm/id measure failed"
end
.endc
.end
