SIGNOFF   ?= signoff
CONFIG    := signoff/least.toml
CORNER    ?= tt_1v80_27
SEEDS     ?= 40
# a macro-scale transient holds about 4 GB, so at most five run together
JOBS      ?= 5
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_PORTS := CLK RST_N PD BOK BIAS_EN CKEN EN RDY

.PHONY: all seq netlists tt corners mc measure-test test clean

STIMULI := macro power pd wake psr park ic_zero ic_checker ic_wake

all: seq netlists

# typed-out netlists and bench stimuli, generated and committed
netlists:
	tclsh tools/gen_rowdec.tcl > cells/lst_rowdec.sp
	tclsh tools/gen_macro.tcl cells/lst_macro.sp
	for stimulus in $(STIMULI); do tclsh tools/gen_stim.tcl $$stimulus tb/stim/$$stimulus.sp || exit 1; done
	tclsh tools/gen_hold.tcl tb/stim/hold.sp

# sequencer netlist of kit cells, generated and committed
seq: cells/lst_seq.sp

build/seq/lst_seq.v: rtl/lst_seq.sv rtl/synth.tcl
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l build/seq/synth.log

cells/lst_seq.sp: build/seq/lst_seq.v tools/netlist2spice.tcl
	tclsh tools/netlist2spice.tcl $< $(KIT_CELLS) $@ "$(SEQ_PORTS)"

tt: seq
	$(SIGNOFF) sim $(CONFIG) macro --corner tt_1v80_27

corners: seq
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER)

mc:
	$(SIGNOFF) sim $(CONFIG) margin --samples $(SEEDS)

# known-answer tests of the measurement code in tb/measure.tcl
measure-test:
	tclsh tests/run.tcl

test: seq netlists measure-test
	git diff --exit-code -- cells tb/stim
	$(SIGNOFF) run $(CONFIG) -j $(JOBS); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
