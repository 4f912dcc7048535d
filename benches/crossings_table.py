#!/usr/bin/env python3
"""Collect the crossings' runs (make crossings) into one markdown table.

Each run is one `signoff sim signoff/crossings.toml BENCH --corner C --samples 0` whose record the
Makefile writes to build/crossings/BENCH_C.sim: lines "key = value" (command, bench, corner, exit,
wall_s, cpu_s), a line "---- output", then signoff's own output. signoff prints a run's figures on one
line "BENCH C: name=value, ...". A run that stopped prints the simulator's error instead and signoff
voids it; the figures that the deck printed before or after the stop are then read from the run's
log (the path that signoff names) and marked "log".

Each figure is set against the rows of the sign-off configuration given (--config, with its includes)
that read it: met or missed against the row's bar. These runs are nominal (--samples 0) at corners that
signoff/filek.toml does not run, so the table is a record for the designer, not a verdict: a row that
the configuration restricts to other corners (the typical corner alone) is not applied, and a row
judged on a statistic over mismatch samples is compared nominally and marked so.

Exits 1 (after printing what it could) when a record is missing or unreadable, or a run printed no
figure at all (the run could not run); a run that stopped, or a missed row, is a result, not an error.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ORDINARY = {"tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# a figure's name ends in its unit (the configuration's convention); the deck's other printed values
# (its measures' intermediate steps) are left out of the table
UNIT = re.compile(r"_(v|mv|ns|us|pc|na|ua|pct|mhz|bits)$")


class RecordError(Exception):
    pass


def load_config(path, seen=None):
    """The [[spec]] rows and [[bench]] entries of a configuration and of everything it includes."""
    path = Path(path)
    seen = seen or set()
    if path.resolve() in seen:
        return [], []
    seen.add(path.resolve())
    data = tomllib.loads(path.read_text())
    specs = list(data.get("spec", []))
    benches = list(data.get("bench", []))
    inc = data.get("include", [])
    for name in [inc] if isinstance(inc, str) else inc:
        s, b = load_config(Path(name) if Path(name).is_absolute() else Path.cwd() / name, seen)
        specs += s
        benches += b
    return specs, benches


def parse_record(path):
    """(header dict, output text) of one BENCH_C.sim record."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record (the run did not start)")
    text = path.read_text(errors="replace")
    if "\n---- output\n" not in text:
        raise RecordError(f"{path}: not a run record (no output section)")
    head, out = text.split("\n---- output\n", 1)
    header = {}
    for line in head.splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            header[key.strip()] = value.strip()
    for key in ("bench", "corner", "exit"):
        if key not in header:
            raise RecordError(f"{path}: the record has no '{key}'")
    return header, out


# signoff's verdict on a row at one corner; its other lines ("not measured: ...") are no verdict
VERDICT = re.compile(r"^row ([A-Za-z0-9_]+), (met|missed)(?: on the [a-z]+)?: (.+) at (\S+)$")


def log_figures(path):
    """Every "name = number" line that the deck printed (the last value of each name)."""
    figs = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def figures_of(header, out, root):
    """(figures, verdicts, state, note) of one run. figures: {name: float} from the run's log;
    verdicts: {row: (status, text)} from signoff's own lines; state: 'ran', 'stopped' or 'no run'."""
    bench, corner = header["bench"], header["corner"]
    prefix = f"{bench} {corner}:"
    line = next((l for l in out.splitlines() if l.startswith(prefix)), None)
    if line is None:
        last = out.strip().splitlines()[-1] if out.strip() else "no output"
        return {}, {}, "no run", last
    body = line[len(prefix):].strip()
    verdicts = {}
    for l in out.splitlines():
        m = VERDICT.match(l.strip())
        if m and m.group(4) == corner:
            verdicts[m.group(1)] = (m.group(2), m.group(3))
    log = root / "build" / "crossings" / f"{bench}_{corner}" / "spec" / bench / corner / "run.log"
    m = re.search(r"see (\S+run\.log)", body)
    if m:
        named = Path(m.group(1))
        log = named if named.is_absolute() else root / named
    figs = log_figures(log) if log.is_file() else {}
    stopped = header["exit"] != "0" or body.startswith("ngspice")
    note = body.split("; see ")[0] if stopped else ""
    if not figs:
        return {}, verdicts, "no run", note or f"no figure in {log}"
    return figs, verdicts, ("stopped" if stopped else "ran"), note


def judge(value, row, as_printed, name):
    lo, hi = row.get("min"), row.get("max")
    ok = (lo is None or value >= lo) and (hi is None or value <= hi)
    if ok and lo is None and hi is not None and value < 0 and name not in as_printed:
        ok = False  # a lone max met only by being negative (signoff's own reading, 'signoff help spec')
    return "met" if ok else "missed"


def bar(row):
    lo, hi, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g} {unit}".strip()
    if lo is not None:
        return f">= {lo:g} {unit}".strip()
    return f"<= {hi:g} {unit}".strip()


def fmt(v):
    return f"{v:.4g}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--config", required=True, help="the sign-off configuration whose rows hold the figures")
    ap.add_argument("records", nargs="+", help="build/crossings/BENCH_C.sim records")
    args = ap.parse_args(argv)
    root = Path.cwd()
    specs, benches = load_config(args.config)
    printed = {b["name"]: set(b.get("as_printed", [])) for b in benches}
    rows_for = {}
    for row in specs:
        rows_for.setdefault(row["figure"], []).append(row)

    errors, runs, table, misses = [], [], [], []
    for rec in args.records:
        try:
            header, out = parse_record(rec)
        except RecordError as e:
            errors.append(str(e))
            continue
        figs, verdicts, state, note = figures_of(header, out, root)
        bench, corner = header["bench"], header["corner"]
        runs.append((bench, corner, state, header.get("exit", "?"), header.get("wall_s", "?"),
                     header.get("cpu_s", "?"), note, header.get("command", "")))
        if state == "no run":
            errors.append(f"{rec}: {bench} at {corner} printed no figure ({note})")
            continue
        other = []
        for name, value in figs.items():
            rows = rows_for.get(f"{bench}.{name}", [])
            used = False
            for row in rows:
                corners = set(row.get("corners", [corner]))
                if corner not in corners and not row.get("statistic"):
                    continue  # the row is held at other corners only
                used = True
                if row["name"] in verdicts:
                    status = verdicts[row["name"]][0] + " (signoff)"
                elif state == "stopped":
                    status = judge(value, row, printed.get(bench, set()), name) + " (log: signoff voided the run)"
                elif row.get("statistic") or row.get("samples"):
                    what = f"{row['statistic']} over " if row.get("statistic") else "every one of "
                    status = (judge(value, row, printed.get(bench, set()), name) + " nominally (signoff judges"
                              f" this row on {what}{row.get('samples', '?')} samples only)")
                else:
                    status = "not judged by signoff"
                if row.get("stretch"):
                    status += " (stretch)"
                table.append((bench, corner, name, fmt(value), row["name"], bar(row), status))
                if status.startswith("missed") and not row.get("stretch"):
                    misses.append((bench, corner, row["name"], fmt(value), bar(row), status))
            if not used and UNIT.search(name):
                other.append(f"{name}={fmt(value)}")
        for row, (status, text) in verdicts.items():
            if not any(t[1] == corner and t[4] == row for t in table if t[0] == bench):
                table.append((bench, corner, "-", text, row, "-", status + " (signoff)"))
                if status.startswith("missed"):
                    misses.append((bench, corner, row, text, "-", status))
        for row in specs:
            fb, _, fname = row["figure"].partition(".")
            if fb != bench or fname in figs or row["name"] in verdicts:
                continue
            if corner not in set(row.get("corners", [corner])) and not row.get("statistic"):
                continue
            table.append((bench, corner, fname, "-", row["name"], bar(row), "no figure (the run printed none)"))
            misses.append((bench, corner, row["name"], "no figure", bar(row), "no figure"))
        if other:
            table.append((bench, corner, "other figures", ", ".join(other), "-", "-", "-"))

    print("| bench | crossing | figure | value | row | bar | status |")
    print("|---|---|---|---|---|---|---|")
    for r in table:
        print("| " + " | ".join(r) + " |")
    print()
    print("| bench | crossing | run | exit | wall s | CPU s (user sys) | simulator's note |")
    print("|---|---|---|---|---|---|---|")
    for bench, corner, state, code, wall, cpu, note, _ in runs:
        print(f"| {bench} | {corner} | {state} | {code} | {wall} | {cpu} | {note or '-'} |")
    print()
    print(f"rows missed or with no figure at a crossing: {len(misses)}")
    for m in misses:
        print(f"- {m[0]} at {m[1]}: {m[2]} = {m[3]} against {m[4]}: {m[5]}")
    for e in errors:
        print(f"could not run: {e}")
    if errors:
        print(f"crossings_table: {len(errors)} run(s) could not run or be read", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
