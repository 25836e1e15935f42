.subckt lst_ctrl CLK CKEN EN CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DWLF AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ RCLK WCLK WLCLK WDE PCH_N VDD VSS

* clock gate
* set and reset are each blocked by the state they would make, so with CKEN steady
* no node of the gate toggles with CLK (power-down with the clock running)
xckenb CKEN ckenb VDD VSS lst_ctrl_inv wn=0.42 wp=0.42
xset CLK ckenb ckl set VDD VSS lst_ctrl_nor3 wn=0.42 wp=1.26
xreset CLK CKEN cklb reset VDD VSS lst_ctrl_nor3 wn=0.42 wp=1.26
xckl reset cklb ckl VDD VSS lst_ctrl_nor2 wn=0.42 wp=0.84
xcklb set ckl cklb VDD VSS lst_ctrl_nor2 wn=0.42 wp=0.84
xgclkb CLK ckl gclkb VDD VSS lst_ctrl_nand2 wn=0.84 wp=0.84

* phase: high from the gated clock rise until the dummy wordline has fallen
xdwlfb DWLF dwlfb VDD VSS lst_ctrl_inv wn=0.42 wp=0.84
xphase gclkb dwlfb phase VDD VSS lst_ctrl_nand2 wn=0.84 wp=0.84

* latch enable
xlen ckl gclkb dwlfb len VDD VSS lst_ctrl_nand3 wn=1.26 wp=0.84
xle len le VDD VSS lst_ctrl_inv wn=1.26 wp=2.52 ; 23 latches, about 40 fF
xleb le leb VDD VSS lst_ctrl_inv wn=1.26 wp=2.52

* input latches
xlenable EN le leb enl enlb VDD VSS lst_ctrl_latch
xlce CE le leb cel celb VDD VSS lst_ctrl_latch
xlwe WE le leb wel welb VDD VSS lst_ctrl_latch
xla0 A0 le leb AL0 al0b VDD VSS lst_ctrl_latch
xla1 A1 le leb AL1 al1b VDD VSS lst_ctrl_latch
xla2 A2 le leb AL2 al2b VDD VSS lst_ctrl_latch
xla3 A3 le leb AL3 al3b VDD VSS lst_ctrl_latch
xld0 D0 le leb DL0 dl0b VDD VSS lst_ctrl_latch
xld1 D1 le leb DL1 dl1b VDD VSS lst_ctrl_latch
xld2 D2 le leb DL2 dl2b VDD VSS lst_ctrl_latch
xld3 D3 le leb DL3 dl3b VDD VSS lst_ctrl_latch
xld4 D4 le leb DL4 dl4b VDD VSS lst_ctrl_latch
xld5 D5 le leb DL5 dl5b VDD VSS lst_ctrl_latch
xld6 D6 le leb DL6 dl6b VDD VSS lst_ctrl_latch
xld7 D7 le leb DL7 dl7b VDD VSS lst_ctrl_latch
xld8 D8 le leb DL8 dl8b VDD VSS lst_ctrl_latch
xld9 D9 le leb DL9 dl9b VDD VSS lst_ctrl_latch
xld10 D10 le leb DL10 dl10b VDD VSS lst_ctrl_latch
xld11 D11 le leb DL11 dl11b VDD VSS lst_ctrl_latch
xld12 D12 le leb DL12 dl12b VDD VSS lst_ctrl_latch
xld13 D13 le leb DL13 dl13b VDD VSS lst_ctrl_latch
xld14 D14 le leb DL14 dl14b VDD VSS lst_ctrl_latch
xld15 D15 le leb DL15 dl15b VDD VSS lst_ctrl_latch

* access decode, settles while the clock is low
xacc enlb celb acc VDD VSS lst_ctrl_nor2 wn=0.42 wp=0.84
xrdacc enlb celb wel rdacc VDD VSS lst_ctrl_nor3 wn=0.42 wp=1.26
xwracc enlb celb welb wracc VDD VSS lst_ctrl_nor3 wn=0.42 wp=1.26

* wordline clocks, two gates from CLK
xwlclkb acc ckl CLK wlclkb VDD VSS lst_ctrl_nand3 wn=0.84 wp=0.84
xwlclk wlclkb WLCLK VDD VSS lst_ctrl_inv wn=1.26 wp=2.52 ; dummy wordline driver and strobe gate
xrclkb rdacc ckl CLK rclkb VDD VSS lst_ctrl_nand3 wn=2.1 wp=1.26
xrclk rclkb RCLK VDD VSS lst_ctrl_inv wn=2.1 wp=6.3 ; 16 row gates and 48 um, about 50 fF
xwclkb wracc ckl CLK wclkb VDD VSS lst_ctrl_nand3 wn=2.1 wp=1.26
xwclk wclkb WCLK VDD VSS lst_ctrl_inv wn=2.1 wp=6.3

* write driver enable, held until the dummy wordline falls
xwdeb wracc phase wdeb VDD VSS lst_ctrl_nand2 wn=0.84 wp=0.84
xwde wdeb WDE VDD VSS lst_ctrl_inv wn=1.68 wp=3.36 ; 16 write drivers and line

* precharge clock
xphaseb phase phaseb VDD VSS lst_ctrl_inv wn=0.84 wp=1.68
xpch phaseb PCH_N VDD VSS lst_ctrl_inv wn=2.1 wp=4.2 ; 32 precharge pfets and line
.ends

* pfets at l 0.2 in every gate: at l 0.15 each leaks 4 to 150 nA at ff 85 c
.subckt lst_ctrl_inv A Y VDD VSS wn=0.42 wp=0.84
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt lst_ctrl_nand2 A B Y VDD VSS wn=0.84 wp=0.84
* B nearest the output
xna Y B m VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt lst_ctrl_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
* C nearest the output
xna Y C m1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 B m2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt lst_ctrl_nor2 A B Y VDD VSS wn=0.42 wp=0.84
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa m A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B m VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt lst_ctrl_nor3 A B C Y VDD VSS wn=0.42 wp=1.26
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa m1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb m2 B m1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y C m2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt lst_ctrl_latch D LE LEB Q QB VDD VSS
* pin straight onto the pass gate: a closed latch switches nothing inside
xnin D LE x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpin D LEB x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstore x QB VDD VSS lst_ctrl_inv wn=0.42 wp=0.84
xkeep QB f VDD VSS lst_ctrl_inv wn=0.42 wp=0.42
xnfb f LEB x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpfb f LE x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout QB Q VDD VSS lst_ctrl_inv wn=0.84 wp=1.68 ; predecoder or write driver input
.ends
