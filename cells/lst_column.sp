.subckt lst_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 
+ WBL WBLB PCH_N BE BE_N PBIAS REFP OUT VDD VSS

* cells
xcell0 RWL0 WWL0 WBL WBLB RBL VDD VSS lst_bitcell
xcell1 RWL1 WWL1 WBL WBLB RBL VDD VSS lst_bitcell
xcell2 RWL2 WWL2 WBL WBLB RBL VDD VSS lst_bitcell
xcell3 RWL3 WWL3 WBL WBLB RBL VDD VSS lst_bitcell
xcell4 RWL4 WWL4 WBL WBLB RBL VDD VSS lst_bitcell
xcell5 RWL5 WWL5 WBL WBLB RBL VDD VSS lst_bitcell
xcell6 RWL6 WWL6 WBL WBLB RBL VDD VSS lst_bitcell
xcell7 RWL7 WWL7 WBL WBLB RBL VDD VSS lst_bitcell
xcell8 RWL8 WWL8 WBL WBLB RBL VDD VSS lst_bitcell
xcell9 RWL9 WWL9 WBL WBLB RBL VDD VSS lst_bitcell
xcell10 RWL10 WWL10 WBL WBLB RBL VDD VSS lst_bitcell
xcell11 RWL11 WWL11 WBL WBLB RBL VDD VSS lst_bitcell
xcell12 RWL12 WWL12 WBL WBLB RBL VDD VSS lst_bitcell
xcell13 RWL13 WWL13 WBL WBLB RBL VDD VSS lst_bitcell
xcell14 RWL14 WWL14 WBL WBLB RBL VDD VSS lst_bitcell
xcell15 RWL15 WWL15 WBL WBLB RBL VDD VSS lst_bitcell

* precharge and power-down park
xprecharge PCH_N BE_N WBL WBLB RBL VDD VSS lst_precharge

* sense
xbias PBIAS BE BE_N VB A Y VDD VSS lst_vbias
xcomparator RBL VB A A Y PBIAS BE BE_N OUT VDD VSS lst_fvfcc

* reference output, i_read/2 into rbl
xsw_ref SR BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* offset: 4 um2 gate; 1.5 uA/um, gm/id 10
xref RBL REFP SR VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
