# the power-mode sequencer (rtl/lst_seq.sv) through the stock OpenROAD flow (ORFS), sky130hd;
# run by flow/run.tcl, which sets WORK_HOME under build/flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT     := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = lst_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT)/rtl/lst_seq.sv
# SystemVerilog through the read_slang front end built into this Yosys (no plugin load)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# the stock flow repairs every corner it is given: slow and fast, both from the kit, at the ends
# of the specification's 1.62 to 1.98 V and -40 to 85 C. Slow: ss -40 C 1.60 V, nearest to the
# benches' ss_1v62_m40; at 1.60 V the cold library is the slower one for this block (a block
# routed with ss 100 C as its slow corner had 0.99 ns of setup slack there and 0.93 ns at ss -40 C).
# Fast: ff -40 C 1.95 V, the kit's fastest (none at 1.98 V). Synthesis maps at the platform's
# typical library (LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 32 cells from synthesis: a fixed 60 um square holds them, the pins and the platform's met4 and
# met5 power straps (27 um pitch)
export DIE_AREA          = 0 0 60 60
export CORE_AREA         = 5.52 5.44 54.74 54.4
export PLACE_DENSITY     = 0.35
export HOLD_SLACK_MARGIN = 0.1
# port buffers: a plain buffer; left to itself the flow took a delay cell (clkdlybuf4s15_1),
# whose edge into CKEN's 16 loads was 0.8 ns at the slow corner (buf_2: 0.4 ns)
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# per-corner worst slack and paths, written by the flow's final report step (see corners.tcl)
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

export NUM_CORES = 2
