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
# The ten powercycle runs (five corners, two samples) cost more CPU than CI's 120 minutes can give them
# on a slow machine (docs/failures.md item 107: on the CI machine of 2026-12-25 none reached its end in
# its 80-minute time-out). So that every other bench still runs at a core's speed within its own
# time-out, CI starts one job a core beside the ten and lowers the powercycle runs' ngspice to the
# lowest priority (nice 19) as they start: they take the cores the others leave. Only the ngspice
# processes of this clone's powercycle run folders are touched (read from /proc: their command name and
# working folder); their figures do not depend on it.
lower_powercycle() {
  local p
  while sleep 5; do
    for p in /proc/[0-9]*; do
      [ "$(cat "$p/comm" 2>/dev/null)" = ngspice ] || continue
      case $(readlink "$p/cwd" 2>/dev/null) in
        "$PWD"/build/signoff/*/spec/powercycle/*) renice -n 19 -p "${p#/proc/}" >/dev/null 2>&1 || true ;;
      esac
    done
  done
}
signoff_all() {
  local status=0 config log verdict lower
  lower_powercycle &
  lower=$!
  for config in signoff/*.toml; do
    # study.toml holds the solver study's reproducers (make study) and crossings.toml the crossings of
    # the ranges (make crossings): neither is a sign-off configuration
    case $config in *.limits.toml|*/study.toml|*/crossings.toml) continue ;; esac
    log=build/ci-$(basename "$config" .toml).log
    mkdir -p build
    # ten jobs more than cores: the ten powercycle runs (lowered above) and one job a core
    signoff run "$config" -j $(( $(nproc) + 10 )) 2>&1 | tee "$log"
    verdict=$(tail -n 1 "$log")
    case $verdict in
      "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
      *) echo "signoff on $config ended: $verdict"; status=1 ;;
    esac
  done
  kill "$lower" 2>/dev/null
  wait "$lower" 2>/dev/null
  return $status
}
step "signoff run on each configuration" signoff_all
echo "==== signoff/pending: every open row and every part not built yet"
cat signoff/pending
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
