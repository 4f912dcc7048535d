# FILEK: build, simulate and sign off.
#   make layout  draw the array (build/gds/array.gds from layout/array.py; never committed)
#   make rtl     compile the top-up logic for d_cosim (build/rtl/topup.vvp), and the logic with the
#                whole-circuit decks' bench host (build/rtl/powercycle_cosim.vvp, active_cosim.vvp)
#   make sim     the whole circuit at the typical corner, printing its figures (CPU: see sim below)
#   make model   the real-number model (model/filek.sv) alone with its default parameters, in Icarus and
#                in Verilator (build/model/); its command bench with parameters from the transistor decks
#                is `signoff sim signoff/filek.toml model --corner C --samples 0 --out build/m_C`
#   make datasheet-figures  the datasheet's table (docs/results.md), the runs' times (docs/run_times.md)
#                and curves (docs/plot_*.png) from a
#                finished `signoff run` in build/signoff (CI's; RUN_LABEL names it); needs matplotlib
#   make units   the short tests of the project's own measurement code and of the bench host
#   make signoff `signoff run` whole on each configuration in signoff/ (what CI runs), then the pending list
#   make test    what CI runs: everything above but sim and study, ending with a line 'N passed, N failed'
#   make study   the solver study's reproducers at tt (signoff/study.toml; outside CI): the secure supply
#                alone, then the whole macro through power-up, three accesses and arming
#   make crossings  each block's bench once at the crossings of the ranges (signoff/crossings.toml;
#                outside CI), collected into build/crossings/table.md (docs/crossings.md)
#   make ramps   the erase driver, Cstore and a row of cells through slow power losses (benches/ramps.sp;
#                outside CI, design review DR-5), figures in build/ramps/ (docs/ramps.md)
SHELL := /bin/bash
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/study.toml signoff/crossings.toml,$(CONFIGS))

.PHONY: all layout rtl model datasheet-figures sim study crossings crossings-runs ramps units host-test logic signoff test clean FORCE

all: rtl

# The drawn array (signoff/filek_array.toml reads build/gds/array.gds). PYTHON_EXE is the Python
# that has KLayout's klayout module.
PYTHON_EXE ?= python3
layout: build/gds/array.gds

build/gds/array.gds: layout/array.py
	$(PYTHON_EXE) layout/array.py

rtl: build/rtl/topup.vvp build/rtl/powercycle_cosim.vvp build/rtl/active_cosim.vvp

build/rtl/topup.vvp: rtl/topup.sv rtl/topup_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/topup_cosim.sv rtl/topup.sv

# The top-up logic and the bench host in one Icarus simulation (benches/powercycle_cosim.sv says why),
# one source with two schedules (parameter SCHEDULE: 0 powercycle, 1 active).
COSIM_SRC := benches/powercycle_cosim.sv benches/powercycle_host.sv rtl/topup.sv
build/rtl/powercycle_cosim.vvp: $(COSIM_SRC)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s powercycle_cosim -o $@ $(COSIM_SRC)

build/rtl/active_cosim.vvp: $(COSIM_SRC)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s powercycle_cosim -Ppowercycle_cosim.SCHEDULE=1 -o $@ $(COSIM_SRC)

# The whole circuit at tt through powercycle, nominal. CPU: about 45 minutes (docs/failures.md,
# item 90: diagnostic reruns of this run's folder reached its end and printed every figure); a run that
# stops prints no figure and fails (RV-7).
sim: rtl
	signoff sim signoff/filek.toml powercycle --corner tt --samples 0 --out build/sim

# The solver study (the review of the first landing, RV-2): each reproducer once at tt, outside CI; a
# stopped run ends signoff sim with its error. benches/solver_study.py reruns any signoff run folder
# (a powercycle run's too) under other settings.
study: rtl
	-signoff sim signoff/study.toml study_supply --corner tt --samples 0 --out build/study_supply
	-signoff sim signoff/study.toml erasedrv_supply --corner tt --samples 0 --out build/study_erasedrv_supply

# The crossings of the ranges (the specification, "Before the corners count as closed"): each block's
# bench once, nominal, at each corner of signoff/crossings.toml that the five ordinary corners leave out,
# CROSS_JOBS runs side by side (one ngspice thread each). A run that stops is a result: its signoff
# output, exit status and CPU time are kept beside its folder, and benches/crossings_table.py collects
# every run's figures with signoff's verdict on each row (the project's rows are repeated in
# signoff/crossings.toml) into build/crossings/table.md; a run that signoff voided is held to the rows
# from its log; a run whose log holds no figure at all could not run, and fails the target.
CROSS_CORNERS := ss_cold_hv ff_hot_lv ff_hot_rcw ss_cold_rcb
CROSS_BENCHES := snm cellerase osc cmp access doubler erasedrv
CROSS_JOBS ?= 2
CROSS_RUNS := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),build/crossings/$(b)_$(c).sim))

crossings:
	$(MAKE) -j$(CROSS_JOBS) --no-print-directory crossings-runs
	@python3 benches/crossings_table.py --config signoff/crossings.toml $(CROSS_RUNS) > build/crossings/table.md; \
	status=$$?; cat build/crossings/table.md; exit $$status

crossings-runs: $(CROSS_RUNS)

# one run: BENCH_CORNER (bench names hold no underscore); signoff's stdout and stderr, its exit status and
# the CPU time of signoff and its simulator go to build/crossings/BENCH_CORNER.sim
build/crossings/%.sim: FORCE
	@mkdir -p build/crossings
	@b=$(firstword $(subst _, ,$*)); c=$(patsubst $(firstword $(subst _, ,$*))_%,%,$*); \
	echo "signoff sim signoff/crossings.toml $$b --corner $$c --samples 0 --out build/crossings/$*"; \
	start=$$(date +%s); \
	/usr/bin/time -f 'cpu_s = %U %S' -o $@.time \
	  signoff sim signoff/crossings.toml $$b --corner $$c --samples 0 --out build/crossings/$* > $@.tmp 2>&1; \
	rc=$$?; { echo "command = signoff sim signoff/crossings.toml $$b --corner $$c --samples 0 --out build/crossings/$*"; \
	  echo "bench = $$b"; echo "corner = $$c"; echo "exit = $$rc"; echo "wall_s = $$(( $$(date +%s) - start ))"; \
	  grep '^cpu_s' $@.time; echo "---- output"; cat $@.tmp; } > $@; rm -f $@.tmp $@.time; \
	echo "$$b $$c: exit $$rc"

FORCE:

# The ramps (design review DR-5): benches/ramps.sp at tt and ss_cold side by side, each one signoff sim
# (six transients: 10 ns, 100, 300 and 500 us and 1 ms ramps, and a 1 ms hold 20 mV above the trip);
# the record of each run goes to build/ramps/CORNER.sim as for the crossings, and its figures are
# printed from the run's log (a run that stops still prints what it measured; a run with no figure
# fails the target). CPU: about 5 minutes at tt, 1.5 at ss_cold.
RAMP_CORNERS := tt ss_cold
ramps:
	$(MAKE) -j2 --no-print-directory $(foreach c,$(RAMP_CORNERS),build/ramps/$(c).sim)
	@status=0; for c in $(RAMP_CORNERS); do \
	  echo "== ramps at $$c: $$(grep -E '^(exit|wall_s|cpu_s) = ' build/ramps/$$c.sim | tr '\n' ' ')"; \
	  grep -E '^[a-z0-9_]+_(r10n|r100u|r300u|r500u|r1m|hold) = ' build/ramps/$$c/spec/ramps/$$c/run.log || status=1; \
	done; exit $$status

build/ramps/%.sim: FORCE
	@mkdir -p build/ramps
	@echo "signoff sim signoff/crossings.toml ramps --corner $* --samples 0 --out build/ramps/$*"; \
	start=$$(date +%s); \
	/usr/bin/time -f 'cpu_s = %U %S' -o $@.time \
	  signoff sim signoff/crossings.toml ramps --corner $* --samples 0 --out build/ramps/$* > $@.tmp 2>&1; \
	rc=$$?; { echo "command = signoff sim signoff/crossings.toml ramps --corner $* --samples 0 --out build/ramps/$*"; \
	  echo "bench = ramps"; echo "corner = $*"; echo "exit = $$rc"; echo "wall_s = $$(( $$(date +%s) - start ))"; \
	  grep '^cpu_s' $@.time; echo "---- output"; cat $@.tmp; } > $@; rm -f $@.tmp $@.time; \
	echo "ramps $*: exit $$rc"

# The model with its defaults (the typical corner's figures in model/filek.sv), in both simulators; each
# run must reach its end and print its figures. Verilator builds on one job.
MODEL_SRC := model/filek_tb.sv model/filek.sv rtl/topup.sv
model:
	@mkdir -p build/model
	iverilog -g2012 -Wall -I model -o build/model/filek_tb.vvp $(MODEL_SRC)
	vvp -n build/model/filek_tb.vvp | tee build/model/icarus.log
	@grep -q '^model_tb: end' build/model/icarus.log
	verilator --binary --timing --build-jobs 1 -Wno-fatal -Wno-BLKSEQ -O2 --Mdir build/model/verilator \
	  -Imodel --top-module filek_tb -o filek_tb $(MODEL_SRC) > build/model/verilator_build.log
	build/model/verilator/filek_tb | tee build/model/verilator.log
	@grep -q '^model_tb: end' build/model/verilator.log

# The datasheet's figures from a finished signoff run (both configurations): the table of every row by
# benches/results_table.py, and the three curves by docs/plots.py from the slowest-erasing powercycle run.
RUN_LABEL ?= the signoff run in build/signoff
datasheet-figures:
	python3 benches/results_table.py --run "$(RUN_LABEL)" \
	  signoff/filek.toml=build/signoff/filek/spec/table.md \
	  signoff/filek_array.toml=build/signoff/filek_array/spec/table.md > build/results.md
	mv build/results.md docs/results.md
	python3 benches/run_times.py --run "$(RUN_LABEL)" build/signoff/filek/spec build/signoff/filek_array/spec > build/run_times.md
	mv build/run_times.md docs/run_times.md
	python3 docs/plots.py --worst-erasure build/signoff/filek/spec "$(RUN_LABEL)" docs

units: host-test
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# The bench host alone in Icarus, ARMED driven by the test (tests/powercycle_host_tb.sv): each schedule,
# with ARMED coming and with it never coming (the time-out).
host-test:
	@mkdir -p build/host_tb
	@status=0; for sched in 0 1; do for arm in 2000 0; do \
	  iverilog -g2012 -Wall -Ppowercycle_host_tb.SCHEDULE=$$sched -Ppowercycle_host_tb.ARM_DELAY=$$arm \
	    -o build/host_tb/tb_$${sched}_$${arm}.vvp tests/powercycle_host_tb.sv benches/powercycle_host.sv || exit 1; \
	  out=$$(vvp -n build/host_tb/tb_$${sched}_$${arm}.vvp) || status=1; echo "$$out" | grep '^host_tb:'; \
	  echo "$$out" | grep -q '^host_tb: 0 failures' || status=1; \
	done; done; exit $$status

logic:
	bash benches/logic.sh

signoff: rtl layout
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; signoff run $$c -j $(JOBS) || status=1; \
	done; \
	echo "== signoff/pending (open rows and parts not built yet)"; cat signoff/pending; exit $$status

test:
	@bash .ci/test.sh

clean:
	rm -rf build
