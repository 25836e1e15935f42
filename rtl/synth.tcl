yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_slang rtl/lst_seq.sv
synth -top lst_seq -flatten
dfflibmap -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
stat -liberty $lib
write_verilog -noattr -noexpr build/seq/lst_seq.v
