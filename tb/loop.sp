FVF loop gain, opened at node A, in a read of 1 and in a read of 0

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

* one column's sense path, its parts as in lst_column
* the cells hold their words through their write ports (write wordlines high, bitlines from
* sources), so the operating point has one answer; cell 0 is selected
* read 1: cell 0 holds 1, the other 15 hold 0; M1 carries i_b - i_read/2
* read 0: cell 0 holds 0, the other 15 hold 1 and leak; M1 carries i_b + i_read/2
vselect select 0 {vdd}
vwwl wwl 0 {vdd}
vwbl0 wbl0 0 {vdd}
vwblb0 wblb0 0 0
vwbl_rest wbl_rest 0 0
vwblb_rest wblb_rest 0 {vdd}
xcell0 select wwl wbl0 wblb0 rbl vdd 0 lst_bitcell
xcell1 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell2 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell3 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell4 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell5 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell6 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell7 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell8 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell9 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell10 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell11 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell12 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell13 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell14 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
xcell15 0 wwl wbl_rest wblb_rest rbl vdd 0 lst_bitcell
* precharge off its write bitlines (they are held by the sources above); its park device loads rbl
xprecharge 0 be_n wbl_pre wblb_pre rbl vdd 0 lst_precharge
xbias pbias be be_n vb a y vdd 0 lst_vbias
xcomparator rbl vb a feedback y pbias be be_n out vdd 0 lst_fvfcc
xsw_ref sr be_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref rbl refp sr vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wiring of the drawn column, each net's total from its extraction (signoff extract
* signoff/column.toml lst_column), lumped to ground
cwire_rbl rbl 0 56.3f
cwire_a a 0 23.4f
cwire_y y 0 17.0f
cwire_vb vb 0 52.1f
* next stage: latch input and strobe gate
cout out 0 5f

* loop opening at node a: zero-volt source in series, current injected beside it
vinject feedback a dc 0 ac 0
iinject 0 a dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let v_dd = @vsupply[dc]
* each state's loop gain from a voltage and a current injection (Middlebrook), written as gain
* and phase against frequency for tb/measure.tcl; read 1 first (plots ac1, ac2), then read 0
* (ac3, ac4)
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 40 1k 100g
let tv = -v(a) / v(feedback)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 100g
let ti = (1 + i(vinject)) / (-i(vinject))
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * ph(loop)
wrdata loop_read1.dat gain_db phase_deg
op
echo "read 1 operating point: rbl $&v(rbl) a $&v(a) y $&v(y) out $&v(out)"

alter @vwbl0[dc] = 0
alter @vwblb0[dc] = $&v_dd
alter @vwbl_rest[dc] = $&v_dd
alter @vwblb_rest[dc] = 0
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 40 1k 100g
let tv = -v(a) / v(feedback)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 100g
let ti = (1 + i(vinject)) / (-i(vinject))
let tv = ac3.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * ph(loop)
wrdata loop_read0.dat gain_db phase_deg
op
echo "read 0 operating point: rbl $&v(rbl) a $&v(a) y $&v(y) out $&v(out)"
.endc
.end
