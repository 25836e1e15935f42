bias input and replica from power-down: the model's bias settling time
* the sixteen columns and the dummy column appear as their bias and comparator gates on PBIAS
* (about 320 fF each, to VDD) and their reference output gates on REFP (34 fF each)
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vio vio 0 {vdd}
iref vio bias_gate 40u
xbias_ref bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbias_out ibias bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cpin ibias 0 0.5p

* BIAS_EN from the sequencer, a kit inverter here, rising at 20 ns
vbe_n be_n_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xdrv_be be_n_src 0 0 vio vio be sky130_fd_sc_hd__inv_2

xbias ibias be be_n pbias bok vdd 0 lst_ibias
xreplica pbias be be_n refp vdd 0 lst_replica
cw_pbias pbias 0 12f
cw_refp refp 0 12f
ccolumns_pbias pbias vdd 5.4p
ccolumns_refp refp vdd 580f

.save v(vio) v(be) v(bok) v(pbias)

.control
tran 0.5n 400n
set wr_singlescale
set wr_vecnames
wrdata bias.dat v(vio) v(be) v(bok) v(pbias)
.endc
.end
