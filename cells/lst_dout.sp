.subckt lst_dout OUT SE QEN Q VDD VSS

* strobe complement
xseb SE seb VDD VSS lst_dout_inv wn=0.84 wp=0.84 ; opens the pfet pass side early

* latch, transparent while SE is high
xnin OUT SE x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpin OUT seb x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstore x xb VDD VSS lst_dout_inv wn=0.42 wp=0.84
xkeep xb f VDD VSS lst_dout_inv wn=0.42 wp=0.42
xnfb f seb x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpfb f SE x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cleared while QEN is low, so Q stays low after power-down until the first read
xqenb QEN qenb VDD VSS lst_dout_inv wn=0.42 wp=0.42
xclear x qenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; overpowers the keeper

* output gated by QEN
xnn qb x m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnq m QEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpn qb x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpq qb QEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq qb Q VDD VSS lst_dout_inv wn=1.0 wp=2.5 ; buffer input and 10 fF
.ends

* pfets at l 0.2: power-down leakage
.subckt lst_dout_inv A Y VDD VSS wn=0.42 wp=0.84
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
