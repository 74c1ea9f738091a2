# period-latch

CONFIG := signoff/period-latch.toml
LONG := benches/long-runs.toml
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

.PHONY: build tt corners mc sweep-fine crossings line-crossings logic flow test signoff clean model xtal-sweep pierce-settle plots

build: build/sequencer.vvp build/sequencer_cells.sp spice/delay_line.sp benches/sequencer_cosim.inc build/layout/tia_core.gds

build/sequencer.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

build/sequencer_cells.sp: rtl/sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p build
	yosys -q -c scripts/synth_sequencer.tcl

spice/delay_line.sp: scripts/gen_delay_line.tcl
	tclsh scripts/gen_delay_line.tcl > $@

benches/sequencer_cosim.inc benches/sequencer_top.inc benches/sequencer_gates_top.inc &: scripts/gen_sequencer_netlists.tcl
	tclsh scripts/gen_sequencer_netlists.tcl

.PHONY: layout layout-png

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

build/layout/tia_core.gds: layout/tia_core.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/tia_core.tcl < /dev/null
	test -s $@

# TIA core drawn, then checked and resimulated on its extraction
layout: build/layout/tia_core.gds
	signoff run signoff/tia-core.toml

layout-png: build/layout/tia_core.gds
	$(PYTHON_EXE) layout/tia_core_png.py

# whole circuit at typical, then at the slow and fast corners
tt: build
	signoff sim $(LONG) top --corner typ

corners: build
	signoff sim $(LONG) top --corner slow --out build/signoff/corners-slow
	signoff sim $(LONG) top --corner fast --out build/signoff/corners-fast

# delay line with its input period swept over one fine element in 10 ps steps at typical
sweep-fine: build
	signoff sim benches/sweeps.toml line_sweep --corner typ --out build/signoff/sweep-fine \
		--at period_shift=0,10p,20p,30p,40p,50p,60p,70p,80p,90p,100p

# delay line with fixed-seed mismatch at every corner
mc: build
	signoff sim $(LONG) line --corner typ
	signoff sim $(LONG) line --corner slow --out build/signoff/mc-slow
	signoff sim $(LONG) line --corner fast --out build/signoff/mc-fast

# each block's shortest bench at the crossings of the specification's ranges
# A miss does not stop the record. The target fails at the end if any run missed.
crossings: build
	@status=0; \
	for corner in slow_hot fast_hot_low fast_cold slow_rc_best fast_rc_worst; do \
	  for bench in tia_loop tia_noise tia_step xtal chain half_step mirror power_up pd_blocks driver pierce; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner \
	      --out build/signoff/crossings-$$bench-$$corner || status=1; \
	  done; \
	done; \
	exit $$status

# the delay line with the sequencer at every crossing of supply and temperature with each process,
# and at four of them with a tenth more or less IREF, one run a crossing; make -j8 -k line-crossings runs them side by side and records every miss
LINE_CROSSINGS := $(foreach p,tt ss ff,$(foreach v,low high,$(foreach t,cold hot,$(p)_$(v)_$(t))))
LINE_CROSSINGS += tt_high_cold_iref_down ff_high_cold_iref_down tt_low_hot_iref_up ss_low_hot_iref_up
line-crossings: $(addprefix line-crossing-,$(LINE_CROSSINGS))

line-crossing-%: build
	signoff sim benches/line-crossings.toml line --corner $* --samples 0 \
		--out build/signoff/line-crossings-$*

# block benches at typical, then the real-number model; CORNER=slow or fast for the others
CORNER ?= typ
model: build
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model-$(CORNER)

# start-up against injection error and the motional parameters, from the model bench's
# parameters at typical (make model first), drawn into doc/xtal_sweep.png
XTAL_PARAMETERS ?= build/signoff/model-typ/spec/model/typ/model.par
xtal-sweep:
	tclsh scripts/xtal_sweep.tcl $(XTAL_PARAMETERS)

# the datasheet's plots: the model's start-up envelopes from the model runs at the three corners
# (make model CORNER=typ, slow and fast first, or MODEL_RESULTS naming another run's folders, with
# CORNER in place of the corner), and the injection error from its table
MODEL_RESULTS ?= build/signoff/model-CORNER/spec/model/CORNER
plots:
	gnuplot -e "typ='$(subst CORNER,typ,$(MODEL_RESULTS))/envelope.csv'; \
		slow='$(subst CORNER,slow,$(MODEL_RESULTS))/envelope.csv'; \
		fast='$(subst CORNER,fast,$(MODEL_RESULTS))/envelope.csv'; \
		steady=$$(sed -n 's/^model_im_steady_ua = //p' $(subst CORNER,typ,$(MODEL_RESULTS))/command.log); \
		picture='doc/startup_envelope.png'" scripts/startup_envelope.gp
	gnuplot -e "table='doc/injection_error.tsv'; picture='doc/injection_error.png'" scripts/injection_error.gp

# Pierce core with the crystal from 0.5 and 1.2 of its steady amplitude until the envelope settles
pierce-settle: build
	signoff sim $(LONG) pierce_settle --corner $(CORNER) --at start=0.5,1.2 \
		--out build/signoff/pierce-settle-$(CORNER)

# sequencer's self-checking bench and reset test in Icarus
logic:
	tclsh scripts/logic_bench.tcl

# sequencer through the ihp-sg13g2 flow, timed at the slow and fast Liberty corners
flow:
	tclsh scripts/flow_sequencer.tcl

test:
	tclsh tests/all.tcl

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
