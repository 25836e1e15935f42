lst_rowdec, the drawn column (extracted, sense powered down) and lst_wdrv: writes, precharge and wordline timing
.include cells/lst_column.sp

.subckt rowload RWL WWL VDD VSS
* gate load of the other 15 cells of a row, storing 1
xread VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=1.0 ad=1.83 as=1.83 pd=13.18 ps=13.18
xaccess_low VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18
xaccess_high VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18
.ends

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0

* stimulus: ideal edges through kit inverters, so each source holds the complement
* clock rises at 10, 30, 50, 70 (writes), 90, 110 (reads); addresses move only while clocks are low
va0 a0_n 0 pwl(0 0 41.9n 0 42n {vdd} 81.9n {vdd} 82n 0 101.9n 0 102n {vdd})
va1 a1_n 0 pwl(0 {vdd} 22.4n {vdd} 22.5n 0 25.4n 0 25.5n {vdd} 42.4n {vdd} 42.5n 0 62.4n 0 62.5n {vdd} 66.4n {vdd} 66.5n 0 82.4n 0 82.5n {vdd} 102.4n {vdd} 102.5n 0)
va2 a2_n 0 pwl(0 0 41.9n 0 42n {vdd} 81.9n {vdd} 82n 0 101.9n 0 102n {vdd})
va3 a3_n 0 pwl(0 {vdd} 22.4n {vdd} 22.5n 0 25.4n 0 25.5n {vdd} 42.4n {vdd} 42.5n 0 62.4n 0 62.5n {vdd} 66.4n {vdd} 66.5n 0 82.4n 0 82.5n {vdd} 102.4n {vdd} 102.5n 0)
vwclk wclk_n 0 pwl(0 {vdd} 9.95n {vdd} 10.05n 0 19.95n 0 20.05n {vdd} 29.95n {vdd} 30.05n 0 39.95n 0 40.05n {vdd} 49.95n {vdd} 50.05n 0 59.95n 0 60.05n {vdd} 69.95n {vdd} 70.05n 0 79.95n 0 80.05n {vdd})
vrclk rclk_n 0 pwl(0 {vdd} 89.95n {vdd} 90.05n 0 99.95n 0 100.05n {vdd} 109.95n {vdd} 110.05n 0 119.95n 0 120.05n {vdd})
vwde wde_n 0 pwl(0 {vdd} 9.95n {vdd} 10.05n 0 20.25n 0 20.35n {vdd} 29.95n {vdd} 30.05n 0 40.25n 0 40.35n {vdd} 49.95n {vdd} 50.05n 0 60.25n 0 60.35n {vdd} 69.95n {vdd} 70.05n 0 80.25n 0 80.35n {vdd})
vpch pch 0 pwl(0 {vdd} 9.95n {vdd} 10.05n 0 20.25n 0 20.35n {vdd} 29.95n {vdd} 30.05n 0 40.25n 0 40.35n {vdd} 49.95n {vdd} 50.05n 0 60.25n 0 60.35n {vdd} 69.95n {vdd} 70.05n 0 80.25n 0 80.35n {vdd} 89.95n {vdd} 90.05n 0 100.25n 0 100.35n {vdd} 109.95n {vdd} 110.05n 0 120.25n 0 120.35n {vdd})
vd d_n 0 pwl(0 0 21.9n 0 22n {vdd} 61.9n {vdd} 62n 0)
xia0 a0_n vss vss vdd vdd a0 sky130_fd_sc_hd__inv_2
xia1 a1_n vss vss vdd vdd a1 sky130_fd_sc_hd__inv_2
xia2 a2_n vss vss vdd vdd a2 sky130_fd_sc_hd__inv_2
xia3 a3_n vss vss vdd vdd a3 sky130_fd_sc_hd__inv_2
xiwclk wclk_n vss vss vdd vdd wclk sky130_fd_sc_hd__inv_8
xirclk rclk_n vss vss vdd vdd rclk sky130_fd_sc_hd__inv_8
xiwde wde_n vss vss vdd vdd wde sky130_fd_sc_hd__inv_2
xipch pch vss vss vdd vdd pch_n sky130_fd_sc_hd__inv_2
xid d_n vss vss vdd vdd d sky130_fd_sc_hd__inv_2

* sense powered down: rbl parked, bias lines at vdd
vbe be 0 0

xdec a0 a1 a2 a3 rclk wclk
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd vss lst_rowdec
xwdrv wde d wbl wblb vdd vss lst_wdrv

* column under test
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb pch_n be vdd vdd vdd out vdd vss lst_column

* the rest of each row
xr0 rwl0 wwl0 vdd vss rowload
xr1 rwl1 wwl1 vdd vss rowload
xr2 rwl2 wwl2 vdd vss rowload
xr3 rwl3 wwl3 vdd vss rowload
xr4 rwl4 wwl4 vdd vss rowload
xr5 rwl5 wwl5 vdd vss rowload
xr6 rwl6 wwl6 vdd vss rowload
xr7 rwl7 wwl7 vdd vss rowload
xr8 rwl8 wwl8 vdd vss rowload
xr9 rwl9 wwl9 vdd vss rowload
xr10 rwl10 wwl10 vdd vss rowload
xr11 rwl11 wwl11 vdd vss rowload
xr12 rwl12 wwl12 vdd vss rowload
xr13 rwl13 wwl13 vdd vss rowload
xr14 rwl14 wwl14 vdd vss rowload
xr15 rwl15 wwl15 vdd vss rowload

* the other 15 columns' wordline segments, each as the drawn column's extracted one (2.72 and 2.94 fF)
crwl0 rwl0 vss 40.8f
crwl1 rwl1 vss 40.8f
crwl2 rwl2 vss 40.8f
crwl3 rwl3 vss 40.8f
crwl4 rwl4 vss 40.8f
crwl5 rwl5 vss 40.8f
crwl6 rwl6 vss 40.8f
crwl7 rwl7 vss 40.8f
crwl8 rwl8 vss 40.8f
crwl9 rwl9 vss 40.8f
crwl10 rwl10 vss 40.8f
crwl11 rwl11 vss 40.8f
crwl12 rwl12 vss 40.8f
crwl13 rwl13 vss 40.8f
crwl14 rwl14 vss 40.8f
crwl15 rwl15 vss 40.8f
cwwl0 wwl0 vss 44.1f
cwwl1 wwl1 vss 44.1f
cwwl2 wwl2 vss 44.1f
cwwl3 wwl3 vss 44.1f
cwwl4 wwl4 vss 44.1f
cwwl5 wwl5 vss 44.1f
cwwl6 wwl6 vss 44.1f
cwwl7 wwl7 vss 44.1f
cwwl8 wwl8 vss 44.1f
cwwl9 wwl9 vss 44.1f
cwwl10 wwl10 vss 44.1f
cwwl11 wwl11 vss 44.1f
cwwl12 wwl12 vss 44.1f
cwwl13 wwl13 vss 44.1f
cwwl14 wwl14 vss 44.1f
cwwl15 wwl15 vss 44.1f

* initial data: even words 1, odd words 0
.ic v(xcol.xcell0_q)={vdd} v(xcol.xcell0_qb)=0 v(xcol.xcell1_q)=0 v(xcol.xcell1_qb)={vdd} v(xcol.xcell2_q)={vdd} v(xcol.xcell2_qb)=0 v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={vdd}
.ic v(xcol.xcell4_q)={vdd} v(xcol.xcell4_qb)=0 v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdd} v(xcol.xcell6_q)={vdd} v(xcol.xcell6_qb)=0 v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={vdd}
.ic v(xcol.xcell8_q)={vdd} v(xcol.xcell8_qb)=0 v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={vdd} v(xcol.xcell10_q)={vdd} v(xcol.xcell10_qb)=0 v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={vdd}
.ic v(xcol.xcell12_q)={vdd} v(xcol.xcell12_qb)=0 v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={vdd} v(xcol.xcell14_q)={vdd} v(xcol.xcell14_qb)=0 v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdd}

.control
save v(vdd) v(wclk) v(rclk) v(wde) v(pch_n) v(wbl) v(wblb) v(a0) v(a1) v(a2) v(a3)
save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
save v(xcol.xcell0_q) v(xcol.xcell1_q) v(xcol.xcell2_q) v(xcol.xcell3_q) v(xcol.xcell4_q) v(xcol.xcell5_q) v(xcol.xcell6_q) v(xcol.xcell7_q) v(xcol.xcell8_q) v(xcol.xcell9_q) v(xcol.xcell10_q) v(xcol.xcell11_q) v(xcol.xcell12_q) v(xcol.xcell13_q) v(xcol.xcell14_q) v(xcol.xcell15_q)
save v(xcol.xcell0_qb) v(xcol.xcell1_qb) v(xcol.xcell2_qb) v(xcol.xcell3_qb) v(xcol.xcell4_qb) v(xcol.xcell5_qb) v(xcol.xcell6_qb) v(xcol.xcell7_qb) v(xcol.xcell8_qb) v(xcol.xcell9_qb) v(xcol.xcell10_qb) v(xcol.xcell11_qb) v(xcol.xcell12_qb) v(xcol.xcell13_qb) v(xcol.xcell14_qb) v(xcol.xcell15_qb)
tran 10p 125n
meas tran vs find v(vdd) at=5n

* data after each cycle: word 5 gets 1 then 0, word 10 gets 0 then 1, the reads change nothing
set store = _q
set store_n = _qb
compose initial values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let errors = 0
foreach check 19n 39n 59n 79n 99n 119n
  let expected = initial
  if $check > 19n
    let expected[5] = 0
  else
    let expected[5] = 1
  end
  if ($check > 50n) & ($check < 70n)
    let expected[10] = 0
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = -10
    let qb = -10
    meas tran q find v(xcol.xcell$k$store) at=$check
    meas tran qb find v(xcol.xcell$k$store_n) at=$check
    let bit = q gt vs/2
    if (bit ne expected[$k]) | (abs(q - qb) < 0.8*vs) | (q < -1) | (qb < -1)
      let errors = errors + 1
      echo "error: word $k at $check"
    end
  end
end

* written 0 over 1, then precharge: the cell must stay below 10% of vdd
let r3_q5 = 10
let r3_qb10 = 10
meas tran r3_q5 max v(xcol.xcell5_q) from=40.2n to=49n
meas tran r3_qb10 max v(xcol.xcell10_qb) from=80.2n to=89n
if (r3_q5 > 0.1*vs) | (r3_qb10 > 0.1*vs)
  let errors = errors + 1
end
echo "write_errors = $&errors"

* wordlines low whenever both clocks are low, through every address change
* a failed measure leaves the sentinel, counted as a glitch
let glitches = 0
foreach k 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  let wl = 10
  meas tran wl max v(rwl$k) from=1n to=125n
  if wl > 0.1*vs
    let glitches = glitches + 1
  end
  let wl = 10
  meas tran wl max v(wwl$k) from=1n to=125n
  if wl > 0.1*vs
    let glitches = glitches + 1
  end
end
let wl = 10
meas tran wl max v(rwl5) from=1n to=89.9n
let glitches = glitches + (wl gt 0.1*vs)
let wl = 10
meas tran wl max v(rwl10) from=1n to=109.9n
let glitches = glitches + (wl gt 0.1*vs)
let wl = 10
meas tran wl max v(wwl5) from=41.5n to=125n
let glitches = glitches + (wl gt 0.1*vs)
let wl = 10
meas tran wl max v(wwl10) from=1n to=49.9n
let glitches = glitches + (wl gt 0.1*vs)
echo "wl_glitches = $&glitches"

* clock pin 50% to wordline 50%
let trd5 = -1
let trd10 = -1
let twr5 = -1
let twr10 = -1
let tfall5 = -1
let tw1 = -1
let tw2 = -1
let tw3 = -1
let tw4 = -1
meas tran trd5 trig v(rclk) val=vs/2 rise=1 targ v(rwl5) val=vs/2 rise=1
meas tran trd10 trig v(rclk) val=vs/2 rise=2 targ v(rwl10) val=vs/2 rise=1
if (trd5 > 0) & (trd10 > 0)
  let t_wl = 1e9*max(trd5, trd10)
  echo "t_wl_ns = $&t_wl"
end
meas tran twr5 trig v(wclk) val=vs/2 rise=1 targ v(wwl5) val=vs/2 rise=1
meas tran twr10 trig v(wclk) val=vs/2 rise=3 targ v(wwl10) val=vs/2 rise=1
if (twr5 > 0) & (twr10 > 0)
  let t_wwl = 1e9*max(twr5, twr10)
  echo "t_wwl_ns = $&t_wwl"
end
meas tran tfall5 trig v(rclk) val=vs/2 fall=1 targ v(rwl5) val=vs/2 fall=1
if tfall5 > 0
  let t_wl_fall = 1e9*tfall5
  echo "t_wl_fall_ns = $&t_wl_fall"
end

* wordline 50% to the flipping node at 90% of its swing
meas tran tw1 trig v(wwl5) val=vs/2 rise=1 targ v(xcol.xcell5_q) val=0.9*vs rise=1
meas tran tw2 trig v(wwl5) val=vs/2 rise=2 targ v(xcol.xcell5_qb) val=0.9*vs rise=1
meas tran tw3 trig v(wwl10) val=vs/2 rise=1 targ v(xcol.xcell10_qb) val=0.9*vs rise=1
meas tran tw4 trig v(wwl10) val=vs/2 rise=2 targ v(xcol.xcell10_q) val=0.9*vs rise=1
if (tw1 > 0) & (tw2 > 0) & (tw3 > 0) & (tw4 > 0)
  let t_write = 1e9*max(max(tw1, tw2), max(tw3, tw4))
  echo "t_write_ns = $&t_write"
end
* write enable 50% to the low bitline at 10%, and precharge on (50%) to that bitline back at 90%;
* writes of 1 (wblb low) at 10 and 70 ns, of 0 (wbl low) at 30 and 50 ns; the high side sags
* under 90% while the cell flips, so each recovery is sought from its own precharge on
let tf1 = -1
let tf2 = -1
let tf3 = -1
let tf4 = -1
let tp1 = -1
let tp2 = -1
let tp3 = -1
let tp4 = -1
meas tran tf1 trig v(wde) val=vs/2 rise=1 targ v(wblb) val=0.1*vs fall=1
meas tran tf2 trig v(wde) val=vs/2 rise=2 targ v(wbl) val=0.1*vs fall=1
meas tran tf3 trig v(wde) val=vs/2 rise=3 targ v(wbl) val=0.1*vs fall=2
meas tran tf4 trig v(wde) val=vs/2 rise=4 targ v(wblb) val=0.1*vs fall=2
meas tran tp1 trig v(pch_n) val=vs/2 fall=1 targ v(wblb) val=0.9*vs rise=1 td=20n
meas tran tp2 trig v(pch_n) val=vs/2 fall=2 targ v(wbl) val=0.9*vs rise=1 td=40n
meas tran tp3 trig v(pch_n) val=vs/2 fall=3 targ v(wbl) val=0.9*vs rise=1 td=60n
meas tran tp4 trig v(pch_n) val=vs/2 fall=4 targ v(wblb) val=0.9*vs rise=1 td=80n
if (tf1 > 0) & (tf2 > 0) & (tf3 > 0) & (tf4 > 0)
  let t_bitline_fall = 1e9*max(max(tf1, tf2), max(tf3, tf4))
  echo "t_bitline_fall_ns = $&t_bitline_fall"
end
if (tp1 > 0) & (tp2 > 0) & (tp3 > 0) & (tp4 > 0)
  let t_precharge = 1e9*max(max(tp1, tp2), max(tp3, tp4))
  echo "t_precharge_ns = $&t_precharge"
end
wrdata array_write.txt v(wclk) v(rclk) v(wwl5) v(rwl5) v(wwl10) v(rwl10) v(xcol.xcell5_q) v(xcol.xcell5_qb) v(xcol.xcell10_q) v(xcol.xcell10_qb) v(wbl) v(wblb) v(wde) v(pch_n) v(a0) v(a1)
.endc
.end
