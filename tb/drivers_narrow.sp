* bench drivers and loads of the two-column macro copy; supplies are each bench's own
* ideal edges into kit inverters; each v*_n source carries the complement of its pin

* supplies: macro through 1 ohm from vsupply, sequencer through 1 ohm from vlogic
rsupply vdd_source vdd 1
rlogic vddl_source vddl 1

* input drivers
xdrv_clk clk_n 0 0 vio vio clk sky130_fd_sc_hd__inv_4
xdrv_rst rst_n_n 0 0 vio vio rst_n sky130_fd_sc_hd__inv_2
xdrv_pd pd_n 0 0 vio vio pd sky130_fd_sc_hd__inv_2
xdrv_ce ce_n 0 0 vio vio ce sky130_fd_sc_hd__inv_2
xdrv_we we_n 0 0 vio vio we sky130_fd_sc_hd__inv_2
xdrv_a0 a0_n 0 0 vio vio a0 sky130_fd_sc_hd__inv_2
xdrv_a1 a1_n 0 0 vio vio a1 sky130_fd_sc_hd__inv_2
xdrv_a2 a2_n 0 0 vio vio a2 sky130_fd_sc_hd__inv_2
xdrv_a3 a3_n 0 0 vio vio a3 sky130_fd_sc_hd__inv_2
xdrv_d0 d0_n 0 0 vio vio d0 sky130_fd_sc_hd__inv_2
xdrv_d1 d1_n 0 0 vio vio d1 sky130_fd_sc_hd__inv_2
xdrv_d2 d2_n 0 0 vio vio d2 sky130_fd_sc_hd__inv_2
xdrv_d3 d3_n 0 0 vio vio d3 sky130_fd_sc_hd__inv_2
xdrv_d4 d4_n 0 0 vio vio d4 sky130_fd_sc_hd__inv_2
xdrv_d5 d5_n 0 0 vio vio d5 sky130_fd_sc_hd__inv_2
xdrv_d6 d6_n 0 0 vio vio d6 sky130_fd_sc_hd__inv_2
xdrv_d7 d7_n 0 0 vio vio d7 sky130_fd_sc_hd__inv_2
xdrv_d8 d8_n 0 0 vio vio d8 sky130_fd_sc_hd__inv_2
xdrv_d9 d9_n 0 0 vio vio d9 sky130_fd_sc_hd__inv_2
xdrv_d10 d10_n 0 0 vio vio d10 sky130_fd_sc_hd__inv_2
xdrv_d11 d11_n 0 0 vio vio d11 sky130_fd_sc_hd__inv_2
xdrv_d12 d12_n 0 0 vio vio d12 sky130_fd_sc_hd__inv_2
xdrv_d13 d13_n 0 0 vio vio d13 sky130_fd_sc_hd__inv_2
xdrv_d14 d14_n 0 0 vio vio d14 sky130_fd_sc_hd__inv_2
xdrv_d15 d15_n 0 0 vio vio d15 sky130_fd_sc_hd__inv_2

* bias current: 40 uA times {pin} mirrored by an nfet, 0.5 pF of pin capacitance
* the reference rises with the supplies, over the bench's {ramp}
iref vio bias_gate pwl(0 0 {ramp} {40u * pin})
xbias_ref bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbias_out ibias_bench bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cpin ibias_bench 0 0.5p
vpin_meter ibias_bench ibias 0

* the macro copy
xmacro vdd 0 vddl clk rst_n ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 pd rdy ibias lst_macro_narrow

* output loads: a kit buffer input and 10 fF
xload0 q0 0 0 vio vio qb0 sky130_fd_sc_hd__buf_2
xload1 q1 0 0 vio vio qb1 sky130_fd_sc_hd__buf_2
cload0 q0 0 10f
cload1 q1 0 10f
