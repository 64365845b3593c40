# Ambraq build: leaf netlists from xschem, benches through signoff

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ring cml2cmos phase_buffer duty_det vctrl_window pfd cp lpf bias div2 div456
SYMBOLS  := ring_stage $(CELLS)
CONFIG   := signoff/ambraq.toml
CORNER   ?= tt
PYTHON   ?= python3

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlists gds loads symbols test sim loop loop-full power cp-bench pfd-bench loop-swaps plots clean \
        kvco ring-curves jitter datasheet \
        logic logic-reset logic-unknown logic-bench logic-synth flow flow-power crossings buffer-trim detector-offset fast-select \
        quad-split settle-check

all: netlists loads gds

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

netlists: $(NETLISTS)

# Symbols are committed next to their schematics; this target only remakes them.
symbols:
	mkdir -p $(HOME)/.xschem
	cd xschem && for cell in $(SYMBOLS); do \
	  xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    --command 'xschem make_symbol; xschem exit closewindow force' $$cell.sch; done

# The ring's netlist holds its stage's subcircuit, so xschem/ is on the symbol path.
build/netlist/%.spice: xschem/%.sch
	mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	  -o $(abspath $(@D)) $<
	test -s $@
	! grep -q 'IS MISSING' $@

build/netlist/ring.spice: xschem/ring_stage.sch xschem/ring_stage.sym

# Drawn ring: layout/ring.py writes the GDS from the kit's PCells
gds: build/gds/ring.gds

build/gds/ring.gds: layout/ring.py
	mkdir -p $(@D)
	$(PYTHON_EXE) layout/ring.py $@

# Buffer and bias as plain subcircuits, for the ring's own configuration, where they are no cells
loads: build/netlist/loads.spice

build/netlist/loads.spice: build/netlist/cml2cmos.spice build/netlist/bias.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

test: setup
	$(PYTHON) -m pytest -q tests

# One bench at one corner, as signoff runs it: make sim BENCH=ring CORNER=tt
sim: setup all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j 1 --out build/sim/$(BENCH)-$(CORNER)

loop:
	$(MAKE) sim BENCH=loop

# The whole transistor loop for 2 us, over an hour a corner here: make loop-full CORNER=tt
loop-full:
	$(MAKE) sim BENCH=full

power:
	$(MAKE) sim BENCH=power

cp-bench: all
	for corner in tt ss ff; do $(MAKE) sim BENCH=cp CORNER=$$corner || exit 1; done

pfd-bench: all
	for corner in tt ss ff; do $(MAKE) sim BENCH=pfd CORNER=$$corner || exit 1; done

clean:
	rm -rf build

# Buffer duty, trim range, power and input load at every corner, read by no row
buffer-trim: all
	for corner in tt ss ff; do $(MAKE) sim BENCH=buffer_trim CORNER=$$corner || exit 1; done

# Ring across one band step with the tracking unit switched back, kept on or off, read by no row
fast-select: all
	for corner in tt ss ff; do $(MAKE) sim BENCH=fast_select CORNER=$$corner || exit 1; done

# Quadrature of the 20 mismatch samples at ss split by device group, with each phase buffer's input
# offset, read by no row (doc/phases.rst). About 92 CPU minutes, 24 minutes on 4 cores. signoff sim
# exits 1 while the quadrature rows miss, so only a higher code stops here, and the split fails on
# any sample whose run failed.
quad-split: setup all
	signoff sim $(CONFIG) quad --corner ss --samples 20 -j 4 --out build/sim/quad-split; test $$? -le 1
	$(PYTHON) scripts/quad_split.py build/sim/quad-split --out build/quad-split -j 4

# The quad bench at ss read after 90 periods and the duty bench with 40 before each reading, to
# set beside their short readings (doc/phases.rst); no row reads them. About 45 and 100 CPU
# minutes. signoff sim exits 1 while a row misses, so only a higher code stops here.
settle-check: setup all
	signoff sim $(CONFIG) quad --corner ss --samples 20 --at settle=90 -j 3 --out build/sim/quad-settle; test $$? -le 1
	signoff sim $(CONFIG) duty --corner ss --samples 10 --at settle=40 -j 3 --out build/sim/duty-settle; test $$? -le 1

# Threshold spread of 40 duty_det cells under mismatch at ss, two seeds, read by no row
detector-offset: netlists
	for seed in 1 2; do \
	  $(PYTHON) scripts/duty_offset.py --corner ss --seed $$seed --out build/sim/detector-offset-$$seed || exit 1; done

# Bring-up runs: behavioural blocks swapped for transistors one at a time (doc/loop.rst)
loop-swaps: setup all
	for swap in 0 1 2 3; do \
	  signoff sim $(CONFIG) swap --corner tt --at swap=$$swap -j 1 --out build/sim/swap-$$swap || exit 1; done

# Local Kvco at vlo, vmid and vhi in every band and the vctrl load, at each corner at -40 and 125 C;
# no row reads them
KVCO_CORNERS ?= tt ss ff
kvco: setup all
	for corner in $(KVCO_CORNERS); do \
	  signoff sim $(CONFIG) ring_curves --corner $$corner --at temp=-40,125 -j 1 \
	    --out build/sim/ring_curves-$$corner || exit 1; done

# Tuning curves of every band about the window points at tt, with the trip points of the window
# bench at tt, for the documents
ring-curves: setup all
	signoff sim $(CONFIG) ring_curves --corner tt -j 1 --out build/sim/ring_curves-tt
	signoff sim $(CONFIG) window --corner tt -j 1 --out build/sim/window-tt
	$(PYTHON) scripts/plot_tuning.py build/sim/ring_curves-tt/spec/ring_curves/tt/ring_bands.txt \
	  build/sim/window-tt/spec/window/tt/run.log doc/plots/tuning_tt.png \
	  "ring_curves and window benches at tt and 27 C, extracted ring with its eight cml2cmos buffers (make ring-curves)"

# Random jitter estimate at tt for N = 8, 10 and 12, and the phase-noise plot of N = 10. Every
# ratio runs after a miss, and the target fails if any run did.
JITTER_PLOT_DATA := build/sim/jitter-10/spec/jitter/tt_ratio_10.0/phase_noise.dat
jitter: setup all
	failed=0; for ratio in 8 10 12; do \
	  signoff sim $(CONFIG) jitter --corner tt --at ratio=$$ratio -j 1 --out build/sim/jitter-$$ratio \
	    || { echo "jitter: N = $$ratio failed"; failed=1; }; done; \
	$(PYTHON) scripts/plot_phase_noise.py $(JITTER_PLOT_DATA) doc/plots/phase_noise_tt.png \
	  "jitter bench, tt, N = 10, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')" \
	  && exit $$failed

# Plots for the documents that no CI run makes: the layout and the tuning curves at tt
plots: ring-curves gds
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/ring.gds doc/plots/ring_layout.png

# Datasheet tables, the README's table of results, the settling run's lock plot and the phase noise
# at N = 10 from the last signoff run of both configurations, as .ci/run leaves it in build/signoff:
# make datasheet DATASHEET_RUN="CI run of commit HASH"
DATASHEET_RUN ?= signoff run of commit $(shell git rev-parse --short HEAD)
datasheet:
	$(PYTHON) scripts/datasheet_tables.py --run "$(DATASHEET_RUN)" -o doc/datasheet_tables.rst --readme README.md \
	  signoff/ambraq.toml=build/signoff/ambraq signoff/ring.toml=build/signoff/ring
	$(PYTHON) scripts/plot_lock.py build/signoff/ambraq/spec/loop/tt/loop.dat doc/plots/lock_settle_tt.png \
	  "settling run of the loop bench, tt, $(DATASHEET_RUN)"
	$(PYTHON) scripts/plot_phase_noise.py build/signoff/ambraq/spec/jitter/tt_ratio_10/phase_noise.dat \
	  doc/plots/phase_noise_tt.png "jitter bench, tt, N = 10, $(DATASHEET_RUN)"

# Logic: the reset test and the unknown-level case in Icarus, the closed-loop bench in Verilator,
# synthesis in Yosys. LOGIC_OUT takes the build, so that signoff runs each in its own folder.
# The unknown-level case and the closed-loop bench both print failures, and each line is judged.
LOGIC_OUT   ?= build/logic
LOGIC_RTL   := $(wildcard rtl/*.sv)
LOGIC_BENCH := model/ambraq_model.sv model/ambraq_checks.sv tests/logic/logic_case.sv tests/logic/logic_tb.sv

logic: logic-reset logic-unknown logic-bench

logic-reset:
	mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -Irtl -o $(LOGIC_OUT)/reset.vvp $(LOGIC_RTL) tests/logic/reset_tb.sv
	vvp -n $(LOGIC_OUT)/reset.vvp

logic-unknown:
	mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -Irtl -o $(LOGIC_OUT)/unknown.vvp $(LOGIC_RTL) tests/logic/unknown_tb.sv
	vvp -n $(LOGIC_OUT)/unknown.vvp

logic-bench:
	mkdir -p $(LOGIC_OUT)/verilator
	verilator --binary --timing --build-jobs 1 -Wno-fatal -Wno-lint -Wno-style -Irtl \
	  --top-module logic_tb -Mdir $(LOGIC_OUT)/verilator -o logic_tb $(LOGIC_RTL) $(LOGIC_BENCH) \
	  > $(LOGIC_OUT)/verilator.log 2>&1 || { tail -n 40 $(LOGIC_OUT)/verilator.log; exit 1; }
	$(LOGIC_OUT)/verilator/logic_tb

# The kit's Liberty gives the clock gate sg13g2_lgcp_1 as a black box.
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

logic-synth:
	mkdir -p $(LOGIC_OUT)
	yosys -p "read_liberty -lib $(STDCELL_LIB); read_slang -D SYNTHESIS rtl/*.sv; synth -top ambraq_logic; stat" \
	  > $(LOGIC_OUT)/yosys.log 2>&1 \
	  || { tail -n 40 $(LOGIC_OUT)/yosys.log; exit 1; }
	! grep -E '^[^A].*[Ww]arning:|\$$_DLATCH' $(LOGIC_OUT)/yosys.log
	sed -n '/^[0-9]*\. Printing statistics/,$$p' $(LOGIC_OUT)/yosys.log | grep -E " cells$$"

# Logic through the stock OpenROAD flow: routed, timed at the slow and fast Liberty, power at typical.
# FLOW_OUT takes the build, so that signoff runs it in its own folder; flow-power stops at the clock tree.
FLOW_OUT  ?= build/flow/run
NUM_CORES ?= 1

flow:
	NUM_CORES=$(NUM_CORES) $(PYTHON) flow/flow.py $(FLOW_OUT)

flow-power:
	NUM_CORES=$(NUM_CORES) $(PYTHON) flow/flow.py power $(FLOW_OUT)

# Each block's short bench once at the crossings of crossings/ambraq_crossings.toml, outside CI.
# Every run goes on after a failure, and the target fails if any run did.
CROSSINGS        ?= ss_cold ff_hot_low ss_passive_fast ff_passive_slow
CROSSING_BENCHES ?= stage pfd cp div bias window detector buffer buffer_tran
crossings: setup all
	mkdir -p build/crossings
	failed=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/ambraq_crossings.toml $$bench --corner $$corner -j 1 \
	    --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 \
	    || { echo "crossings: $$bench at $$corner failed"; failed=1; }; done; done; exit $$failed
