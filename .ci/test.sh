#!/usr/bin/env bash
# make test: the project's whole test, as CI runs it. Each step is one test; a step that can't run
# fails. Ends with the plain line 'N passed, N failed'. signoff's verdict counts as passed when it is
# SIGNOFF PASS or SIGNOFF OPEN (everything that failed is on signoff/pending, which is printed).
set -uo pipefail
cd "$(dirname "$0")/.."
passed=0; failed=0
step() {
  local name=$1; shift
  echo "==== $name"
  if "$@"; then passed=$((passed + 1)); echo "==== $name: passed"
  else failed=$((failed + 1)); echo "==== $name: FAILED"; fi
}
step "build: the top-up logic and the bench host" make -s rtl
step "build: the drawn array's GDS from its script (make layout)" make -s layout
step "unit tests of the measurement code and the bench host" make -s units
signoff_all() {
  local status=0 config log verdict
  for config in signoff/*.toml; do
    # study.toml holds the solver study's reproducers (make study) and crossings.toml the crossings of
    # the ranges (make crossings): neither is a sign-off configuration
    case $config in *.limits.toml|*/study.toml|*/crossings.toml) continue ;; esac
    log=build/ci-$(basename "$config" .toml).log
    mkdir -p build
    # a quarter more jobs than cores: the first rows submit the ten powercycle runs (five corners,
    # two samples), which take tens of minutes each; with one job a core two of them would wait for
    # the first eight to end (README, "CPU time per bench run")
    signoff run "$config" -j $(( $(nproc) * 5 / 4 > 1 ? $(nproc) * 5 / 4 : 1 )) 2>&1 | tee "$log"
    verdict=$(tail -n 1 "$log")
    case $verdict in
      "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
      *) echo "signoff on $config ended: $verdict"; status=1 ;;
    esac
  done
  return $status
}
step "signoff run on each configuration" signoff_all
echo "==== signoff/pending: every open row and every part not built yet"
cat signoff/pending
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
