SIGNOFF   ?= signoff
CONFIG    := signoff/least.toml
CORNER    ?= tt_1v80_27
SEEDS     ?= 40
# a macro-scale transient holds about 4 GB, so at most five run together
JOBS      ?= 5
# glibc's malloc on huge pages, for every simulation that make starts: a macro-scale transient
# walks about 4 GB of device and model data at each iteration (the kit's binned models, copied for
# every device) and runs faster on huge pages. Where the kernel holds a pool of reserved huge pages
# (.ci/run reserves one), malloc takes them (hugetlb=2) and falls back to ordinary pages once the
# pool is spent; elsewhere it asks for transparent huge pages (hugetlb=1). Five copies of the macro
# deck cut to 400 ns at tt_1v80_27, run together from a pool of 8192 pages, took 267 to 311 s and
# wrote the same output to the byte as a run on transparent huge pages; five such copies on
# transparent huge pages took 345 to 353 s
HUGE_PAGES := $(shell awk '/^HugePages_Total:/ {print $$2}' /proc/meminfo 2>/dev/null)
export GLIBC_TUNABLES := glibc.malloc.hugetlb=$(if $(filter-out 0,$(HUGE_PAGES)),2,1)
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_PORTS := CLK RST_N PD BOK BIAS_EN CKEN EN RDY

.PHONY: all seq netlists nodesets layout drc lvs pex column-png tt corners mc crossings datasheet gnuplot psr-sweep flow measure-test model logic test clean

STIMULI := macro power pd wake wake_ticks psr park startup pdphase ic_zero ic_checker ic_wake ic_narrow

all: seq netlists

# typed-out netlists and bench stimuli, generated and committed
netlists:
	tclsh tools/gen_rowdec.tcl > cells/lst_rowdec.sp
	tclsh tools/gen_macro.tcl cells/lst_macro.sp
	tclsh tools/gen_macro.tcl tb/lst_macro_narrow.sp 2 lst_macro_narrow
	for stimulus in $(STIMULI); do tclsh tools/gen_stim.tcl $$stimulus tb/stim/$$stimulus.sp || exit 1; done
	tclsh tools/gen_hold.tcl tb/stim/hold.sp

# operating-point guesses for the benches that start from an operating point, generated from a
# nominal run of each at ss_1v62_m40 and committed: without them the strobe bench's operating point
# took dynamic gmin stepping, most of each sample's time
nodesets: seq netlists layout
	$(SIGNOFF) sim $(CONFIG) strobe --corner ss_1v62_m40 --samples 0 -j 1 --out build/nodeset/strobe
	tclsh tools/gen_nodeset.tcl build/nodeset/strobe/spec/strobe/ss_1v62_m40/run.log tb/stim/strobe_nodeset.sp vio tb/strobe.sp
	$(SIGNOFF) sim $(CONFIG) margin --corner ss_1v62_m40 --samples 0 -j 1 --out build/nodeset/margin
	tclsh tools/gen_nodeset.tcl build/nodeset/margin/spec/margin/ss_1v62_m40/run.log tb/stim/margin_nodeset.sp supply tb/margin.sp

# the drawn sense column, built by Magic from the kit's device generators
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
COLUMN    := signoff/column.toml

layout: build/layout/lst_column.gds

build/layout/lst_column.gds: layout/column.tcl cells/lst_column.sp cells/lst_bitcell.sp cells/lst_precharge.sp cells/lst_vbias.sp cells/lst_fvfcc.sp
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/column.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep "^column:" build/layout/magic.log
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

drc: layout
	$(SIGNOFF) run $(COLUMN) --only drc

lvs: layout
	$(SIGNOFF) run $(COLUMN) --only lvs

pex: layout
	$(SIGNOFF) extract $(COLUMN) lst_column

column-png: layout
	$(PYTHON_EXE) tools/plot_column.py build/layout/lst_column.gds doc/column.png \
	  $$(sed -n 's/.*sense strip \([0-9.]*\) um/\1/p' build/layout/magic.log)

# sequencer netlist of kit cells, generated and committed
seq: cells/lst_seq.sp

build/seq/lst_seq.v: rtl/lst_seq.sv rtl/synth.tcl
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l build/seq/synth.log

cells/lst_seq.sp: build/seq/lst_seq.v tools/netlist2spice.tcl
	tclsh tools/netlist2spice.tcl $< $(KIT_CELLS) $@ "$(SEQ_PORTS)"

# what every simulating target builds first: the sequencer's netlist, the typed-out netlists and
# stimuli (both committed, so a clean clone regenerates them unchanged) and the drawn column
SIM_NEEDS := seq netlists layout

# the macro bench: one macro-scale transient on one core, about 4 GB
tt: $(SIM_NEEDS)
	@echo "tt: macro bench at tt_1v80_27, extracted column, one core and about 4 GB;"
	@echo "tt: about 30 to 40 minutes, silent until it ends; run folder build/tt"
	$(SIGNOFF) sim $(CONFIG) macro --corner tt_1v80_27 -j 1 --out build/tt

corners: $(SIM_NEEDS)
	@echo "corners: macro bench at $(CORNER), extracted column, one core and about 4 GB;"
	@echo "corners: about 30 to 40 minutes, silent until it ends; run folder build/corners/$(CORNER)"
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER) -j 1 --out build/corners/$(CORNER)

mc: $(SIM_NEEDS)
	@echo "mc: margin bench, $(SEEDS) mismatch samples at each margin row's corners, $(JOBS) at once;"
	@echo "mc: three rows of $(SEEDS) runs of about 15 s, about 5 to 15 minutes at 40; silent until it ends; run folder build/mc"
	$(SIGNOFF) sim $(CONFIG) margin --samples $(SEEDS) -j $(JOBS) --out build/mc

# each block's shortest bench at the crossings of the specification's ranges that the locked
# corners leave out (signoff/crossings.toml), once, outside CI; the datasheet records the table
CROSSINGS       := ss_1v62_m40_rclow ff_1v62_85_rchigh ff_1v98_m40_rchigh
CROSSING_BENCHES := margin loop hold strobe
crossings: $(SIM_NEEDS)
	@echo "crossings: $(CROSSING_BENCHES) at $(CROSSINGS), one after another, two cores each;"
	@echo "crossings: about 10 to 20 minutes; run folders build/crossings/BENCH-CORNER, logs build/crossings-BENCH-CORNER.log"
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim signoff/crossings.toml $$bench --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$$bench-$$corner > build/crossings-$$bench-$$corner.log 2>&1; \
	  echo "$$bench $$corner exit $$?"; tail -3 build/crossings-$$bench-$$corner.log; done; done

# the datasheet's plots (doc/*.png), each from a fresh run of the commit checked out, outside CI:
# the drawn column (make column-png), the model bench at every corner (tt's one-column read and
# the access time), psr and wake at tt, the loop at every corner and the margin bench at its rows'
# corners and samples. A macro-scale run holds about 4 GB, so SHEET_JOBS runs go at once, each
# with -j 1; the margin bench's 120 small runs follow with -j SHEET_JOBS. A run that exits non-zero
# fails the target after the plots.
SHEET         := build/datasheet
SHEET_JOBS    ?= 3
SHEET_CORNERS := tt_1v80_27 ss_1v62_m40 ff_1v98_85 sf_1v62_85 fs_1v62_m40
SHEET_RUNS    := psr-tt_1v80_27 wake-tt_1v80_27 $(SHEET_CORNERS:%=model-%) $(SHEET_CORNERS:%=loop-%)
SHEET_PLOT    := tclsh tools/plot_datasheet.tcl

# gnuplot-nox from Debian's packages, where gnuplot is missing
gnuplot:
	@command -v gnuplot > /dev/null || { apt-get update && apt-get install -y gnuplot-nox; }

datasheet: gnuplot $(SIM_NEEDS) column-png
	@echo "datasheet: psr and wake at tt, the model bench and the loop at five corners, $(SHEET_JOBS) at once,"
	@echo "datasheet: then the margin bench's 120 runs; seven macro-scale runs of 10 to 30 minutes each,"
	@echo "datasheet: about 25 minutes on a quiet machine, longer on a loaded one; run folders and logs in $(SHEET)"
	rm -rf $(SHEET)
	mkdir -p $(SHEET)
	git describe --always --dirty --abbrev=7 > $(SHEET)/commit
	printf '%s\n' $(SHEET_RUNS) | xargs -P $(SHEET_JOBS) -I RUN sh -c \
	  '$(SIGNOFF) sim $(CONFIG) $${0%%-*} --corner $${0#*-} -j 1 --out $(SHEET)/$$0 > $(SHEET)/$$0.log 2>&1; \
	   echo $$? > $(SHEET)/$$0.exit; echo "$$0: exit $$(cat $(SHEET)/$$0.exit)"' RUN
	$(SIGNOFF) sim $(CONFIG) margin -j $(SHEET_JOBS) --out $(SHEET)/margin > $(SHEET)/margin.log 2>&1; \
	  echo $$? > $(SHEET)/margin.exit; echo "margin: exit $$(cat $(SHEET)/margin.exit)"
	commit=$$(cat $(SHEET)/commit); \
	$(SHEET_PLOT) read doc/read.png $$commit $(SHEET)/model-tt_1v80_27 && \
	$(SHEET_PLOT) psr doc/psr.png $$commit $(SHEET)/psr-tt_1v80_27 && \
	$(SHEET_PLOT) wake doc/wake.png $$commit $(SHEET)/wake-tt_1v80_27 && \
	$(SHEET_PLOT) margin doc/margin.png $$commit $(SHEET)/margin && \
	$(SHEET_PLOT) loop doc/loop.png $$commit $(SHEET_CORNERS:%=$(SHEET)/loop-%) && \
	$(SHEET_PLOT) access doc/access.png $$commit $(SHEET_CORNERS:%=$(SHEET)/model-%)
	@failed=$$(grep -L '^0$$' $(SHEET)/*.exit); \
	if [ -n "$$failed" ]; then echo "runs that exited non-zero (see their .log): $$failed"; exit 1; fi

# the long supply-ripple sweep on the extracted column, outside CI: 1, 10, 100 and 500 MHz at
# 100 mV and 100 and 500 MHz at 200 mV, at tt_1v80_27 and ss_1v62_m40 (12 runs of the psr bench,
# each a rippled and a quiet transient), with the deck's ripple parameters; the table for the
# datasheet is build/psr-sweep/table.md. A point outside the limits makes signoff exit non-zero;
# the table records it. VB is taken over whole ripple periods from 200 ns after the PD release to
# the end of the reads, so at 1 MHz there is none: the bench stops with that reason, which the
# table gives in place of VB's figure.
SWEEP         := build/psr-sweep
SWEEP_CORNERS := tt_1v80_27,ss_1v62_m40
psr-sweep: $(SIM_NEEDS)
	@echo "psr-sweep: twelve macro-scale psr runs, $(SHEET_JOBS) at once, 10 to 30 minutes each:"
	@echo "psr-sweep: about one to two hours; run folders and logs in $(SWEEP)"
	rm -rf $(SWEEP)
	mkdir -p $(SWEEP)
	git describe --always --dirty --abbrev=7 > $(SWEEP)/commit
	$(SIGNOFF) sim $(CONFIG) psr --corner $(SWEEP_CORNERS) --at ripple_amp=0.1 --at ripple_period=1e-6,1e-7,1e-8,2e-9 \
	  -j $(SHEET_JOBS) --out $(SWEEP)/100mv > $(SWEEP)/100mv.log 2>&1; echo "100 mV: exit $$?"
	$(SIGNOFF) sim $(CONFIG) psr --corner $(SWEEP_CORNERS) --at ripple_amp=0.2 --at ripple_period=1e-8,2e-9 \
	  -j $(SHEET_JOBS) --out $(SWEEP)/200mv > $(SWEEP)/200mv.log 2>&1; echo "200 mV: exit $$?"
	tclsh tools/psr_sweep.tcl $(SWEEP)/100mv $(SWEEP)/200mv > $(SWEEP)/table.md
	@echo "commit $$(cat $(SWEEP)/commit)"; cat $(SWEEP)/table.md

# real-number model in Icarus: the demo bench wakes it, writes two words and reads them back
model:
	@echo "model: the model's demo bench in Icarus, seconds"
	mkdir -p build/model
	iverilog -g2012 -o build/model/demo.vvp rtl/lst_seq.sv model/lst_macro.sv model/demo_tb.sv
	vvp -n build/model/demo.vvp

# the sequencer's self-checking bench and reset test around the model (Icarus)
logic:
	tclsh tb/logic/run.tcl build/logic

# the sequencer through the stock OpenROAD flow ($FLOW_HOME, sky130hd) to a routed block, with its
# route violations and slack at the slow and fast libraries; work folder build/flow
flow:
	tclsh flow/run.tcl

# known-answer tests of the measurement code in tb/measure.tcl and the flow parsing in flow/run.tcl
measure-test:
	tclsh tests/run.tcl

# the column's sign-off runs beside the macro's, on the cores that five macro-scale runs leave
test: seq netlists measure-test layout
	git diff --exit-code -- cells tb/stim
	$(SIGNOFF) run $(COLUMN) -j 2 > build/column-run.log 2>&1 & column_pid=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS); status=$$?; \
	wait $$column_pid; column=$$?; \
	echo "--- $(COLUMN)"; cat build/column-run.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	if [ $$column -ne 0 ]; then exit $$column; fi; exit $$status

clean:
	rm -rf build
