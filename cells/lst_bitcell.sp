.subckt lst_bitcell RWL WWL WBL WBLB RBL VDD VSS

* storage core
* pull-up: weak for writing, l 0.25 to cut its leakage
xpu_q Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu_qb QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-down: beta 1.5 over access
xpd_q Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xpd_qb QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* write access
xax_q WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xax_qb WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* read stack
* long l: sets i_read, 0.42 um2 gates for matching
xrd_wl RBL RWL STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd_q STACK Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
