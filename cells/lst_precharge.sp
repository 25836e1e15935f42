.subckt lst_precharge PCH_N PARK WBL WBLB RBL VDD VSS

* write bitline precharge
* 0.84 um: the drawn 91 and 97 fF bitlines back to 90 % in 1.9 ns at ss, of a 10 ns low phase
xpc_bl WBL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc_blb WBLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xeq WBL PCH_N WBLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* read bitline park
* minimum size: little junction on the sensed node
xpark RBL PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
