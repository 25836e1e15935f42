* typed out by tools/gen_rowdec.tcl
.subckt lst_rowdec A0 A1 A2 A3 RCLK WCLK RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS

* address complements
* pfets l 0.2 in this block: l 0.15 leaks 30 to 50 nA/um at ff 85 c
xa0_p A0_N A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa0_n A0_N A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa1_p A1_N A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa1_n A1_N A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa2_p A2_N A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa2_n A2_N A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa3_p A3_N A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa3_n A3_N A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* predecode A1 A0
xP01_0_pa P01_0_N A0_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_0_pb P01_0_N A1_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_0_na P01_0_N A0_N P01_0_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_0_nb P01_0_S A1_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drives 8 row gates and 48 um of wire
xP01_0_p P01_0 P01_0_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xP01_0_n P01_0 P01_0_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire: 48 um
cP01_0 P01_0 VSS 7.2f
xP01_1_pa P01_1_N A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_1_pb P01_1_N A1_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_1_na P01_1_N A0 P01_1_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_1_nb P01_1_S A1_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_1_p P01_1 P01_1_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xP01_1_n P01_1 P01_1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cP01_1 P01_1 VSS 7.2f
xP01_2_pa P01_2_N A0_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_2_pb P01_2_N A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_2_na P01_2_N A0_N P01_2_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_2_nb P01_2_S A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_2_p P01_2 P01_2_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xP01_2_n P01_2 P01_2_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cP01_2 P01_2 VSS 7.2f
xP01_3_pa P01_3_N A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_3_pb P01_3_N A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_3_na P01_3_N A0 P01_3_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_3_nb P01_3_S A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP01_3_p P01_3 P01_3_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xP01_3_n P01_3 P01_3_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cP01_3 P01_3 VSS 7.2f

* predecode A3 A2
xP23_0_pa P23_0_N A2_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_0_pb P23_0_N A3_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_0_na P23_0_N A2_N P23_0_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_0_nb P23_0_S A3_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_0_p P23_0 P23_0_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xP23_0_n P23_0 P23_0_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cP23_0 P23_0 VSS 7.2f
xP23_1_pa P23_1_N A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_1_pb P23_1_N A3_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_1_na P23_1_N A2 P23_1_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_1_nb P23_1_S A3_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_1_p P23_1 P23_1_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xP23_1_n P23_1 P23_1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cP23_1 P23_1 VSS 7.2f
xP23_2_pa P23_2_N A2_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_2_pb P23_2_N A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_2_na P23_2_N A2_N P23_2_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_2_nb P23_2_S A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_2_p P23_2 P23_2_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xP23_2_n P23_2 P23_2_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cP23_2 P23_2 VSS 7.2f
xP23_3_pa P23_3_N A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_3_pb P23_3_N A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_3_na P23_3_N A2 P23_3_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_3_nb P23_3_S A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xP23_3_p P23_3 P23_3_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xP23_3_n P23_3 P23_3_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cP23_3 P23_3 VSS 7.2f

* clock lines
* estimated wire: 48 um each
cRCLK RCLK VSS 7.2f
cWCLK WCLK VSS 7.2f

* RWL0
* clock at the top of the stack: it arrives last
xRWL0_nc RWL0_N RCLK RWL0_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL0_nh RWL0_S1 P23_0 RWL0_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL0_nl RWL0_S2 P01_0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL0_pc RWL0_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL0_ph RWL0_N P23_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL0_pl RWL0_N P01_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* driver: 16 read gates of 2.3 fF and 12 fF of wire
xRWL0_p RWL0 RWL0_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL0_n RWL0 RWL0_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL1
xRWL1_nc RWL1_N RCLK RWL1_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL1_nh RWL1_S1 P23_0 RWL1_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL1_nl RWL1_S2 P01_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL1_pc RWL1_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL1_ph RWL1_N P23_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL1_pl RWL1_N P01_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL1_p RWL1 RWL1_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL1_n RWL1 RWL1_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL2
xRWL2_nc RWL2_N RCLK RWL2_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL2_nh RWL2_S1 P23_0 RWL2_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL2_nl RWL2_S2 P01_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL2_pc RWL2_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL2_ph RWL2_N P23_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL2_pl RWL2_N P01_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL2_p RWL2 RWL2_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL2_n RWL2 RWL2_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL3
xRWL3_nc RWL3_N RCLK RWL3_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL3_nh RWL3_S1 P23_0 RWL3_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL3_nl RWL3_S2 P01_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL3_pc RWL3_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL3_ph RWL3_N P23_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL3_pl RWL3_N P01_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL3_p RWL3 RWL3_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL3_n RWL3 RWL3_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL4
xRWL4_nc RWL4_N RCLK RWL4_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL4_nh RWL4_S1 P23_1 RWL4_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL4_nl RWL4_S2 P01_0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL4_pc RWL4_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL4_ph RWL4_N P23_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL4_pl RWL4_N P01_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL4_p RWL4 RWL4_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL4_n RWL4 RWL4_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL5
xRWL5_nc RWL5_N RCLK RWL5_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL5_nh RWL5_S1 P23_1 RWL5_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL5_nl RWL5_S2 P01_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL5_pc RWL5_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL5_ph RWL5_N P23_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL5_pl RWL5_N P01_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL5_p RWL5 RWL5_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL5_n RWL5 RWL5_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL6
xRWL6_nc RWL6_N RCLK RWL6_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL6_nh RWL6_S1 P23_1 RWL6_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL6_nl RWL6_S2 P01_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL6_pc RWL6_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL6_ph RWL6_N P23_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL6_pl RWL6_N P01_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL6_p RWL6 RWL6_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL6_n RWL6 RWL6_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL7
xRWL7_nc RWL7_N RCLK RWL7_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL7_nh RWL7_S1 P23_1 RWL7_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL7_nl RWL7_S2 P01_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL7_pc RWL7_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL7_ph RWL7_N P23_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL7_pl RWL7_N P01_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL7_p RWL7 RWL7_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL7_n RWL7 RWL7_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL8
xRWL8_nc RWL8_N RCLK RWL8_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL8_nh RWL8_S1 P23_2 RWL8_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL8_nl RWL8_S2 P01_0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL8_pc RWL8_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL8_ph RWL8_N P23_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL8_pl RWL8_N P01_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL8_p RWL8 RWL8_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL8_n RWL8 RWL8_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL9
xRWL9_nc RWL9_N RCLK RWL9_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL9_nh RWL9_S1 P23_2 RWL9_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL9_nl RWL9_S2 P01_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL9_pc RWL9_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL9_ph RWL9_N P23_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL9_pl RWL9_N P01_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL9_p RWL9 RWL9_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL9_n RWL9 RWL9_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL10
xRWL10_nc RWL10_N RCLK RWL10_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL10_nh RWL10_S1 P23_2 RWL10_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL10_nl RWL10_S2 P01_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL10_pc RWL10_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL10_ph RWL10_N P23_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL10_pl RWL10_N P01_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL10_p RWL10 RWL10_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL10_n RWL10 RWL10_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL11
xRWL11_nc RWL11_N RCLK RWL11_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL11_nh RWL11_S1 P23_2 RWL11_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL11_nl RWL11_S2 P01_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL11_pc RWL11_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL11_ph RWL11_N P23_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL11_pl RWL11_N P01_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL11_p RWL11 RWL11_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL11_n RWL11 RWL11_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL12
xRWL12_nc RWL12_N RCLK RWL12_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL12_nh RWL12_S1 P23_3 RWL12_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL12_nl RWL12_S2 P01_0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL12_pc RWL12_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL12_ph RWL12_N P23_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL12_pl RWL12_N P01_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL12_p RWL12 RWL12_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL12_n RWL12 RWL12_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL13
xRWL13_nc RWL13_N RCLK RWL13_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL13_nh RWL13_S1 P23_3 RWL13_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL13_nl RWL13_S2 P01_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL13_pc RWL13_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL13_ph RWL13_N P23_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL13_pl RWL13_N P01_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL13_p RWL13 RWL13_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL13_n RWL13 RWL13_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL14
xRWL14_nc RWL14_N RCLK RWL14_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL14_nh RWL14_S1 P23_3 RWL14_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL14_nl RWL14_S2 P01_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL14_pc RWL14_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL14_ph RWL14_N P23_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL14_pl RWL14_N P01_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL14_p RWL14 RWL14_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL14_n RWL14 RWL14_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RWL15
xRWL15_nc RWL15_N RCLK RWL15_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL15_nh RWL15_S1 P23_3 RWL15_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL15_nl RWL15_S2 P01_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL15_pc RWL15_N RCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL15_ph RWL15_N P23_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL15_pl RWL15_N P01_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xRWL15_p RWL15 RWL15_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xRWL15_n RWL15 RWL15_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WWL0
* clock at the top of the stack: it arrives last
xWWL0_nc WWL0_N WCLK WWL0_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL0_nh WWL0_S1 P23_0 WWL0_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL0_nl WWL0_S2 P01_0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL0_pc WWL0_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL0_ph WWL0_N P23_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL0_pl WWL0_N P01_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* driver: 16 pairs of access gates (0.76 fF) and 12 fF of wire
xWWL0_p WWL0 WWL0_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL0_n WWL0 WWL0_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL1
xWWL1_nc WWL1_N WCLK WWL1_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL1_nh WWL1_S1 P23_0 WWL1_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL1_nl WWL1_S2 P01_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL1_pc WWL1_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL1_ph WWL1_N P23_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL1_pl WWL1_N P01_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL1_p WWL1 WWL1_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL1_n WWL1 WWL1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL2
xWWL2_nc WWL2_N WCLK WWL2_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL2_nh WWL2_S1 P23_0 WWL2_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL2_nl WWL2_S2 P01_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL2_pc WWL2_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL2_ph WWL2_N P23_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL2_pl WWL2_N P01_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL2_p WWL2 WWL2_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL2_n WWL2 WWL2_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL3
xWWL3_nc WWL3_N WCLK WWL3_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL3_nh WWL3_S1 P23_0 WWL3_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL3_nl WWL3_S2 P01_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL3_pc WWL3_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL3_ph WWL3_N P23_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL3_pl WWL3_N P01_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL3_p WWL3 WWL3_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL3_n WWL3 WWL3_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL4
xWWL4_nc WWL4_N WCLK WWL4_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL4_nh WWL4_S1 P23_1 WWL4_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL4_nl WWL4_S2 P01_0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL4_pc WWL4_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL4_ph WWL4_N P23_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL4_pl WWL4_N P01_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL4_p WWL4 WWL4_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL4_n WWL4 WWL4_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL5
xWWL5_nc WWL5_N WCLK WWL5_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL5_nh WWL5_S1 P23_1 WWL5_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL5_nl WWL5_S2 P01_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL5_pc WWL5_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL5_ph WWL5_N P23_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL5_pl WWL5_N P01_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL5_p WWL5 WWL5_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL5_n WWL5 WWL5_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL6
xWWL6_nc WWL6_N WCLK WWL6_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL6_nh WWL6_S1 P23_1 WWL6_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL6_nl WWL6_S2 P01_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL6_pc WWL6_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL6_ph WWL6_N P23_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL6_pl WWL6_N P01_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL6_p WWL6 WWL6_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL6_n WWL6 WWL6_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL7
xWWL7_nc WWL7_N WCLK WWL7_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL7_nh WWL7_S1 P23_1 WWL7_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL7_nl WWL7_S2 P01_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL7_pc WWL7_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL7_ph WWL7_N P23_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL7_pl WWL7_N P01_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL7_p WWL7 WWL7_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL7_n WWL7 WWL7_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL8
xWWL8_nc WWL8_N WCLK WWL8_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL8_nh WWL8_S1 P23_2 WWL8_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL8_nl WWL8_S2 P01_0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL8_pc WWL8_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL8_ph WWL8_N P23_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL8_pl WWL8_N P01_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL8_p WWL8 WWL8_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL8_n WWL8 WWL8_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL9
xWWL9_nc WWL9_N WCLK WWL9_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL9_nh WWL9_S1 P23_2 WWL9_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL9_nl WWL9_S2 P01_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL9_pc WWL9_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL9_ph WWL9_N P23_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL9_pl WWL9_N P01_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL9_p WWL9 WWL9_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL9_n WWL9 WWL9_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL10
xWWL10_nc WWL10_N WCLK WWL10_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL10_nh WWL10_S1 P23_2 WWL10_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL10_nl WWL10_S2 P01_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL10_pc WWL10_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL10_ph WWL10_N P23_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL10_pl WWL10_N P01_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL10_p WWL10 WWL10_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL10_n WWL10 WWL10_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL11
xWWL11_nc WWL11_N WCLK WWL11_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL11_nh WWL11_S1 P23_2 WWL11_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL11_nl WWL11_S2 P01_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL11_pc WWL11_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL11_ph WWL11_N P23_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL11_pl WWL11_N P01_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL11_p WWL11 WWL11_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL11_n WWL11 WWL11_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL12
xWWL12_nc WWL12_N WCLK WWL12_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL12_nh WWL12_S1 P23_3 WWL12_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL12_nl WWL12_S2 P01_0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL12_pc WWL12_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL12_ph WWL12_N P23_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL12_pl WWL12_N P01_0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL12_p WWL12 WWL12_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL12_n WWL12 WWL12_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL13
xWWL13_nc WWL13_N WCLK WWL13_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL13_nh WWL13_S1 P23_3 WWL13_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL13_nl WWL13_S2 P01_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL13_pc WWL13_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL13_ph WWL13_N P23_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL13_pl WWL13_N P01_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL13_p WWL13 WWL13_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL13_n WWL13 WWL13_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL14
xWWL14_nc WWL14_N WCLK WWL14_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL14_nh WWL14_S1 P23_3 WWL14_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL14_nl WWL14_S2 P01_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL14_pc WWL14_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL14_ph WWL14_N P23_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL14_pl WWL14_N P01_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL14_p WWL14 WWL14_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL14_n WWL14 WWL14_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* WWL15
xWWL15_nc WWL15_N WCLK WWL15_S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL15_nh WWL15_S1 P23_3 WWL15_S2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL15_nl WWL15_S2 P01_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL15_pc WWL15_N WCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL15_ph WWL15_N P23_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL15_pl WWL15_N P01_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xWWL15_p WWL15 WWL15_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xWWL15_n WWL15 WWL15_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
.ends
