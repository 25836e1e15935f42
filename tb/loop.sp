FVF loop gain, opened at node A, idle with the reference injected

* supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* bias current: nfet mirror sinking 10 uA, 0.5 pF of pin
vbench bench 0 {vdd}
iref bench mirror_in 10u
xmirror_in mirror_in mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ibias mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin ibias 0 0.5p
vbe be 0 {vdd}
xibias ibias be be_n pbias bok vdd 0 lst_ibias
xreplica pbias be be_n refp vdd 0 lst_replica

* one column's sense path, its parts as in lst_column, wordlines low
xcell0 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell1 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell2 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell3 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell4 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell5 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell6 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell7 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell8 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell9 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell10 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell11 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell12 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell13 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell14 0 0 wbl wblb rbl vdd 0 lst_bitcell
xcell15 0 0 wbl wblb rbl vdd 0 lst_bitcell
xprecharge 0 be_n wbl wblb rbl vdd 0 lst_precharge
xbias pbias be be_n vb a y vdd 0 lst_vbias
xcomparator rbl vb a feedback y pbias be be_n out vdd 0 lst_fvfcc
xsw_ref sr be_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref rbl refp sr vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire: 16 cells at 3 um pitch, 0.15 fF/um
cwire_rbl rbl 0 7.2f
* next stage: latch input and strobe gate
cout out 0 5f

* loop opening at node a: zero-volt source in series, current injected beside it
vinject feedback a dc 0 ac 0
iinject 0 a dc 0 ac 0

.control
* voltage injection
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 40 1k 100g
let tv = -v(a) / v(feedback)
* current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 100g
let iy = -i(vinject)
let ix = 1 - iy
let ti = ix / iy
let tv2 = ac1.tv
let loop = (tv2 * ti - 1) / (tv2 + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * ph(loop)
meas ac dc_gain_db find gain_db at=1k
meas ac f_unity when gain_db = 0 fall=1
meas ac phase_unity find phase_deg when gain_db = 0 fall=1
if ( dc_gain_db > 0 ) and ( f_unity > 0 )
  let fvf_pm = 180 + phase_unity
  if phase_unity > 0
    let fvf_pm = phase_unity - 180
  end
  let f_mhz = f_unity / 1e6
  echo "fvf_pm_deg = $&fvf_pm"
  echo "fvf_unity_mhz = $&f_mhz"
  echo "fvf_dc_gain_db = $&dc_gain_db"
else
  echo "loop measure failed"
end
.endc
.end
