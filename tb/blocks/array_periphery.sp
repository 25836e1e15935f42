lst_rowdec, lst_wdrv, lst_precharge and a column of lst_bitcell: power-down leakage and input loads

* supplies, one a block
vdec vdd_dec 0 {vdd}
vwdrv vdd_wdrv 0 {vdd}
vpch vdd_pch 0 {vdd}
vcell vdd_cell 0 {vdd}
vss vss 0 0

* power-down: clocks low, address 5, write driver released, precharge on, read bitline parked
va0 a0 0 {vdd}
va1 a1 0 0
va2 a2 0 {vdd}
va3 a3 0 0
vrclk rclk 0 0
vwclk wclk 0 0
vwde wde 0 0
vd d 0 {vdd}
vpchn pch_n 0 0
vpark park 0 {vdd}

xdec a0 a1 a2 a3 rclk wclk
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd_dec vss lst_rowdec
xpch pch_n park wbl wblb rbl vdd_pch vss lst_precharge
xwdrv wde d wbl wblb vdd_wdrv vss lst_wdrv
xc0 rwl0 wwl0 wbl wblb rbl vdd_cell vss lst_bitcell
xc1 rwl1 wwl1 wbl wblb rbl vdd_cell vss lst_bitcell
xc2 rwl2 wwl2 wbl wblb rbl vdd_cell vss lst_bitcell
xc3 rwl3 wwl3 wbl wblb rbl vdd_cell vss lst_bitcell
xc4 rwl4 wwl4 wbl wblb rbl vdd_cell vss lst_bitcell
xc5 rwl5 wwl5 wbl wblb rbl vdd_cell vss lst_bitcell
xc6 rwl6 wwl6 wbl wblb rbl vdd_cell vss lst_bitcell
xc7 rwl7 wwl7 wbl wblb rbl vdd_cell vss lst_bitcell
xc8 rwl8 wwl8 wbl wblb rbl vdd_cell vss lst_bitcell
xc9 rwl9 wwl9 wbl wblb rbl vdd_cell vss lst_bitcell
xc10 rwl10 wwl10 wbl wblb rbl vdd_cell vss lst_bitcell
xc11 rwl11 wwl11 wbl wblb rbl vdd_cell vss lst_bitcell
xc12 rwl12 wwl12 wbl wblb rbl vdd_cell vss lst_bitcell
xc13 rwl13 wwl13 wbl wblb rbl vdd_cell vss lst_bitcell
xc14 rwl14 wwl14 wbl wblb rbl vdd_cell vss lst_bitcell
xc15 rwl15 wwl15 wbl wblb rbl vdd_cell vss lst_bitcell

* input loads: each pin ramped alone through its own source, the rest as above
vb_a0 b_a0 0 pwl(0 0 1n 0 1.2n {vdd})
vb_rclk b_rclk 0 pwl(0 0 1n 0 1.2n {vdd})
vb_wclk b_wclk 0 pwl(0 0 1n 0 1.2n {vdd})
vb_d b_d 0 pwl(0 0 1n 0 1.2n {vdd})
vb_wde b_wde 0 pwl(0 0 1n 0 1.2n {vdd})
vb_pchn b_pchn 0 pwl(0 0 1n 0 1.2n {vdd})
vb_park b_park 0 pwl(0 0 1n 0 1.2n {vdd})
xdec_a0 b_a0 a1 a2 a3 0 0
+ la0_r0 la0_r1 la0_r2 la0_r3 la0_r4 la0_r5 la0_r6 la0_r7 la0_r8 la0_r9 la0_r10 la0_r11 la0_r12 la0_r13 la0_r14 la0_r15
+ la0_w0 la0_w1 la0_w2 la0_w3 la0_w4 la0_w5 la0_w6 la0_w7 la0_w8 la0_w9 la0_w10 la0_w11 la0_w12 la0_w13 la0_w14 la0_w15
+ vdd_dec vss lst_rowdec
xdec_clk a0 a1 a2 a3 b_rclk b_wclk
+ lck_r0 lck_r1 lck_r2 lck_r3 lck_r4 lck_r5 lck_r6 lck_r7 lck_r8 lck_r9 lck_r10 lck_r11 lck_r12 lck_r13 lck_r14 lck_r15
+ lck_w0 lck_w1 lck_w2 lck_w3 lck_w4 lck_w5 lck_w6 lck_w7 lck_w8 lck_w9 lck_w10 lck_w11 lck_w12 lck_w13 lck_w14 lck_w15
+ vdd_dec vss lst_rowdec
xwdrv_d wde b_d lbl1 lblb1 vdd_wdrv vss lst_wdrv
xwdrv_wde b_wde d lbl2 lblb2 vdd_wdrv vss lst_wdrv
xpch_n b_pchn park lbl3 lblb3 lrbl3 vdd_pch vss lst_precharge
xpch_park pch_n b_park lbl4 lblb4 lrbl4 vdd_pch vss lst_precharge
* estimated wire and the wordline load seen by the selected rows
crl5 lck_r5 vss 49f
cwl5 lck_w5 vss 24f
cbl1 lbl1 vss 20f
cblb1 lblb1 vss 20f
cbl2 lbl2 vss 20f
cblb2 lblb2 vss 20f
cbl3 lbl3 vss 20f
cblb3 lblb3 vss 20f
crbl4 lrbl4 vss 20f

.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

.control
tran 10p 4n

* leakage after the ramps have settled, the ramped copies excluded
meas tran ldec avg i(vdec) from=0.2n to=0.9n
meas tran lcell avg i(vcell) from=0.2n to=0.9n
meas tran lpch avg i(vpch) from=0.2n to=0.9n
meas tran lwdrv avg i(vwdrv) from=0.2n to=0.9n
meas tran vs find v(vdd_dec) at=0.5n
let i_pd_rowdec_na = -1e9*ldec
let i_pd_column_na = -1e9*(lcell + lpch + lwdrv)
echo "i_pd_rowdec_na = $&i_pd_rowdec_na"
echo "i_pd_column_na = $&i_pd_column_na"

* pin charge over the ramp and its settling, as an effective capacitance
set unit = _ff
foreach pin a0 rclk wclk d wde pchn park
  meas tran q integ i(vb_$pin) from=0.9n to=4n
  let c = -1e15*q/vs
  echo "c_$pin$unit = $&c"
end
.endc
.end
