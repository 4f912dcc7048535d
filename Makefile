# FILEK: build, simulate and sign off.
#   make layout  draw the array (build/gds/array.gds from layout/array.py; never committed)
#   make rtl     compile the top-up logic for d_cosim (build/rtl/topup.vvp), and the logic with the
#                whole-circuit decks' bench host (build/rtl/powercycle_cosim.vvp, active_cosim.vvp)
#   make sim     the whole circuit at the typical corner, printing its figures (CPU: see sim below)
#   make units   the short tests of the project's own measurement code and of the bench host
#   make signoff `signoff run` whole on each configuration in signoff/ (what CI runs), then the pending list
#   make test    what CI runs: everything above but sim and study, ending with a line 'N passed, N failed'
#   make study   the solver study's reproducers at tt (signoff/study.toml; outside CI): the secure supply
#                alone, then the whole macro through power-up, three accesses and arming
SHELL := /bin/bash
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/study.toml,$(CONFIGS))

.PHONY: all layout rtl sim study units host-test logic signoff test clean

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
