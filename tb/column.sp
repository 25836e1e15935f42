LEAST column: bias start-up from power-down, then reads of 1, 0 and 1 through one column
.include cells/lst_column.sp
.include cells/lst_bitcell.sp
.include cells/lst_precharge.sp
.include cells/lst_vbias.sp
.include cells/lst_fvfcc.sp
.include cells/lst_ibias.sp
.include cells/lst_replica.sp

* supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* bias current: nfet mirror sinking 40 uA, 0.5 pF of pin
vbench bench 0 {vdd}
iref bench mirror_in 40u
xmirror_in mirror_in mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmirror_out ibias mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cpin ibias 0 0.5p

* bias enable from a kit inverter: power-down until 50 ns
vbe_in be_in 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
xbe_drv be_in 0 0 vdd vdd be sky130_fd_sc_hd__inv_2
xibias ibias be be_n pbias bok vdd 0 lst_ibias
xreplica pbias be be_n refp vdd 0 lst_replica

* the other 15 columns and the dummy column on pbias, refp and be_n
xload_pbias0 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias1 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias2 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias3 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias4 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_pbias5 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_refp vdd refp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload_be_n be_n 0 0.2p

* read wordlines from kit inverters, each loaded with the other 15 cells of its row
* word 0 holds 1, word 1 holds 0: read 1 at 150 ns, read 0 at 170 ns, read 1 at 190 ns
vwl0 in0 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd})
vwl1 in1 0 pwl(0 {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd})
xwl0 in0 0 0 vdd vdd rwl0 sky130_fd_sc_hd__inv_2
xwl1 in1 0 0 vdd vdd rwl1 sky130_fd_sc_hd__inv_2
cwl0 rwl0 0 75f
cwl1 rwl1 0 75f

* write port idle, bitlines held by the precharge
xcolumn rwl0 rwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wblb 0 be be_n pbias refp out vdd 0 lst_column

* next stage: data-out latch input
xlatch_in out 0 0 vdd vdd latch_in sky130_fd_sc_hd__inv_1
cout out 0 2f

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

.save v(vdd) v(rwl0) v(rwl1) v(out)

.control
tran 10p 210n
set wr_singlescale
set wr_vecnames
wrdata column.dat v(vdd) v(rwl0) v(rwl1) v(out)
.endc
.end
