.subckt lst_wdrv WDE D WBL WBLB VDD VSS

* local inverters
* pfet l 0.2: off-state leakage in power-down
xdn_p D_N D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdn_n D_N D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_p WDE_N WDE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xen_n WDE_N WDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wbl driver, three-state
* pull-down 2 um stack: the drawn 91 to 97 fF bitline to 10 % in 0.44 ns at sf
xbl_pin WBL_PU D_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbl_pen WBL WDE_N WBL_PU VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbl_nen WBL WDE WBL_PD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbl_nin WBL_PD D_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wblb driver, three-state
xblb_pin WBLB_PU D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb_pen WBLB WDE_N WBLB_PU VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb_nen WBLB WDE WBLB_PD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xblb_nin WBLB_PD D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
