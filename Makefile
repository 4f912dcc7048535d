# FILEK: build, simulate and sign off.
#   make rtl     compile the top-up logic for the whole-circuit decks (build/rtl/topup.vvp)
#   make vec     write the powercycle stimulus from its generator (tests/cases/powercycle.vec, _supply.sp)
#   make sim     the whole circuit at the typical corner, printing its figures (about 4 CPU-minutes)
#   make units   the short tests of the project's own measurement code and generators
#   make signoff `signoff run` whole on each configuration in signoff/ (what CI runs), then the pending list
#   make test    what CI runs: everything above but sim and study, ending with a line 'N passed, N failed'
#   make study   the solver study's reproducers at tt (signoff/study.toml; outside CI): the secure supply
#                alone, then the whole macro through power-up, three accesses and arming
SHELL := /bin/bash
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/study.toml,$(CONFIGS))

.PHONY: all rtl vec sim study units logic signoff test clean check-generated

all: rtl vec

rtl: build/rtl/topup.vvp

build/rtl/topup.vvp: rtl/topup.sv rtl/topup_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/topup_cosim.sv rtl/topup.sv

vec: tests/cases/powercycle.vec

tests/cases/powercycle.vec tests/cases/powercycle_supply.sp tests/cases/active.vec tests/cases/active_supply.sp: benches/powercycle.sp benches/active.sp benches/powercycle_vec.py
	python3 benches/powercycle_vec.py

# The committed stimulus must be what its generator writes from the committed deck.
check-generated:
	@python3 benches/powercycle_vec.py benches/powercycle.sp build/generated
	@for f in powercycle.vec powercycle_supply.sp active.vec active_supply.sp; do cmp -s build/generated/$$f tests/cases/$$f || \
	  { echo "tests/cases/$$f is stale: run make vec"; exit 1; }; done

sim: rtl vec
	signoff sim signoff/filek.toml powercycle --corner tt --samples 0 --out build/sim

# The solver study (the review of the first landing, RV-2): each reproducer once at tt; a stopped run
# ends signoff sim with its error. benches/solver_study.py reruns a run folder under other settings.
study: rtl vec
	-signoff sim signoff/study.toml study_supply --corner tt --samples 0 --out build/study_supply
	-signoff sim signoff/study.toml study_whole --corner tt --samples 0 --out build/study_whole

units:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

logic:
	bash benches/logic.sh

signoff: rtl vec
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; signoff run $$c -j $(JOBS) || status=1; \
	done; \
	echo "== signoff/pending (open rows and parts not built yet)"; cat signoff/pending; exit $$status

test:
	@bash .ci/test.sh

clean:
	rm -rf build
