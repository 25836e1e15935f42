lst_rowdec, one column of lst_bitcell, lst_precharge and lst_wdrv: writes and wordline timing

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

* read bitline held near the clamp level, through about the clamp's input resistance
vrbl clamp 0 0.35
rrbl clamp rbl 2k
vpark park 0 0

xdec a0 a1 a2 a3 rclk wclk
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd vss lst_rowdec
xpch pch_n park wbl wblb rbl vdd vss lst_precharge
xwdrv wde d wbl wblb vdd vss lst_wdrv

* column under test
xc0 rwl0 wwl0 wbl wblb rbl vdd vss lst_bitcell
xc1 rwl1 wwl1 wbl wblb rbl vdd vss lst_bitcell
xc2 rwl2 wwl2 wbl wblb rbl vdd vss lst_bitcell
xc3 rwl3 wwl3 wbl wblb rbl vdd vss lst_bitcell
xc4 rwl4 wwl4 wbl wblb rbl vdd vss lst_bitcell
xc5 rwl5 wwl5 wbl wblb rbl vdd vss lst_bitcell
xc6 rwl6 wwl6 wbl wblb rbl vdd vss lst_bitcell
xc7 rwl7 wwl7 wbl wblb rbl vdd vss lst_bitcell
xc8 rwl8 wwl8 wbl wblb rbl vdd vss lst_bitcell
xc9 rwl9 wwl9 wbl wblb rbl vdd vss lst_bitcell
xc10 rwl10 wwl10 wbl wblb rbl vdd vss lst_bitcell
xc11 rwl11 wwl11 wbl wblb rbl vdd vss lst_bitcell
xc12 rwl12 wwl12 wbl wblb rbl vdd vss lst_bitcell
xc13 rwl13 wwl13 wbl wblb rbl vdd vss lst_bitcell
xc14 rwl14 wwl14 wbl wblb rbl vdd vss lst_bitcell
xc15 rwl15 wwl15 wbl wblb rbl vdd vss lst_bitcell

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

* estimated wire: 16 cells at 0.45 fF on each bitline
cwbl wbl vss 7.2f
cwblb wblb vss 7.2f
crbl rbl vss 7.2f
* estimated wire: 16 segments at 0.75 fF on each wordline
crwl0 rwl0 vss 12f
crwl1 rwl1 vss 12f
crwl2 rwl2 vss 12f
crwl3 rwl3 vss 12f
crwl4 rwl4 vss 12f
crwl5 rwl5 vss 12f
crwl6 rwl6 vss 12f
crwl7 rwl7 vss 12f
crwl8 rwl8 vss 12f
crwl9 rwl9 vss 12f
crwl10 rwl10 vss 12f
crwl11 rwl11 vss 12f
crwl12 rwl12 vss 12f
crwl13 rwl13 vss 12f
crwl14 rwl14 vss 12f
crwl15 rwl15 vss 12f
cwwl0 wwl0 vss 12f
cwwl1 wwl1 vss 12f
cwwl2 wwl2 vss 12f
cwwl3 wwl3 vss 12f
cwwl4 wwl4 vss 12f
cwwl5 wwl5 vss 12f
cwwl6 wwl6 vss 12f
cwwl7 wwl7 vss 12f
cwwl8 wwl8 vss 12f
cwwl9 wwl9 vss 12f
cwwl10 wwl10 vss 12f
cwwl11 wwl11 vss 12f
cwwl12 wwl12 vss 12f
cwwl13 wwl13 vss 12f
cwwl14 wwl14 vss 12f
cwwl15 wwl15 vss 12f

* initial data: even words 1, odd words 0
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

.control
save v(vdd) v(wclk) v(rclk) v(wde) v(pch_n) v(wbl) v(wblb) v(a0) v(a1) v(a2) v(a3)
save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
save v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q) v(xc8.q) v(xc9.q) v(xc10.q) v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)
save v(xc0.qb) v(xc1.qb) v(xc2.qb) v(xc3.qb) v(xc4.qb) v(xc5.qb) v(xc6.qb) v(xc7.qb) v(xc8.qb) v(xc9.qb) v(xc10.qb) v(xc11.qb) v(xc12.qb) v(xc13.qb) v(xc14.qb) v(xc15.qb)
tran 10p 125n
meas tran vs find v(vdd) at=5n

* data after each cycle: word 5 gets 1 then 0, word 10 gets 0 then 1, the reads change nothing
set store = .q
set store_n = .qb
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
    meas tran q find v(xc$k$store) at=$check
    meas tran qb find v(xc$k$store_n) at=$check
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
meas tran r3_q5 max v(xc5.q) from=40.2n to=49n
meas tran r3_qb10 max v(xc10.qb) from=80.2n to=89n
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
meas tran tw1 trig v(wwl5) val=vs/2 rise=1 targ v(xc5.q) val=0.9*vs rise=1
meas tran tw2 trig v(wwl5) val=vs/2 rise=2 targ v(xc5.qb) val=0.9*vs rise=1
meas tran tw3 trig v(wwl10) val=vs/2 rise=1 targ v(xc10.qb) val=0.9*vs rise=1
meas tran tw4 trig v(wwl10) val=vs/2 rise=2 targ v(xc10.q) val=0.9*vs rise=1
if (tw1 > 0) & (tw2 > 0) & (tw3 > 0) & (tw4 > 0)
  let t_write = 1e9*max(max(tw1, tw2), max(tw3, tw4))
  echo "t_write_ns = $&t_write"
end
wrdata array_write.txt v(wclk) v(rclk) v(wwl5) v(rwl5) v(wwl10) v(rwl10) v(xc5.q) v(xc5.qb) v(xc10.q) v(xc10.qb) v(wbl) v(wblb) v(wde) v(pch_n) v(a0) v(a1)
.endc
.end
