#!/usr/bin/env python3
"""Solver study: rerun one signoff run folder's deck under other simulator settings, and count its cost.

A study aid for the review of the first landing, RV-2 and RV-3 (not a check; no row reads it). It takes
a folder that `signoff sim` wrote (run.sp, cells.spice and the .spiceinit above it), rewrites the deck's
.option line and, if asked, its .tran line and .param values, puts `set` lines at the head of its
.control section, reruns it with plain ngspice into FOLDER/study/LABEL/, and prints one line:

    label  t_end_us  accepted  rejected  acc_per_us  rej_per_us  cpu_s  ms_per_point  newton_per_point
    pts_per_pump_cycle (median, and per window)  status

Points per pump cycle are counted between rising edges of the phase named by --clock (PH1 or the
logic's clock), as the median over the cycles in each --window (default: the whole run).
Usage, from the project's root:

    python3 benches/solver_study.py build/w_x/spec/study_supply/tt --label gear3 \
        --options "method=gear reltol=1e-3" --init "set xtrtol=7" --clock "v(ph1)" --window 1u:2u
"""
import argparse, json, os, re, resource, shutil, subprocess, sys, time
from pathlib import Path

import numpy as np


def read_raw(path):
    blob = path.read_bytes()
    cut = blob.index(b"Binary:\n")
    head = blob[:cut].decode(errors="replace").split("\n")
    nvar = int(next(l for l in head if l.startswith("No. Variables")).split(":")[1])
    npts = int(next(l for l in head if l.startswith("No. Points")).split(":")[1])
    first = next(i for i, l in enumerate(head) if l.startswith("Variables:"))
    names = [head[first + 1 + k].split()[1].lower() for k in range(nvar)]
    data = np.frombuffer(blob[cut + 8: cut + 8 + 8 * nvar * npts], dtype=np.float64).reshape(npts, nvar)
    return names, data


def seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    m = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", text.strip())
    if not m:
        sys.exit(f"solver_study: cannot read the time '{text}'")
    return float(m.group(1)) * scale[m.group(2)]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("folder", type=Path)
    ap.add_argument("--label", required=True)
    ap.add_argument("--options", default=None, help="replaces the deck's .option line (seed kept)")
    ap.add_argument("--init", action="append", default=[], help="a line put at the head of .control")
    ap.add_argument("--param", action="append", default=[], help="NAME=VALUE for a .param of the deck")
    ap.add_argument("--tran", default=None, help="replaces the .tran line's arguments, e.g. '1n 3u 0 50n'")
    ap.add_argument("--clock", default="v(ph1)", help="the pump's phase whose rising edges count cycles")
    ap.add_argument("--window", action="append", default=[], help="FROM:TO for points per cycle")
    ap.add_argument("--edges", default=None, help="FROM:TO: print each cycle's points in this window")
    ap.add_argument("--sub", action="append", default=[], help="OLD=>NEW: a regular-expression edit of the deck (a diagnostic variant)")
    ap.add_argument("--timeout", type=int, default=1800)
    args = ap.parse_args()

    deck = args.folder / "run.sp"
    text = deck.read_text()
    seed = re.search(r"(?m)^\.option\b.*?\b(seed=\S+)", text)
    opt = f".option {seed.group(1) if seed else ''} {args.options}" if args.options is not None else None
    if opt:
        text, k = re.subn(r"(?m)^\.option\b.*$", opt, text, count=1)
        if not k:
            sys.exit("solver_study: the deck has no .option line")
    for p in args.param:
        name, value = p.split("=", 1)
        text, k = re.subn(rf"(?mi)^(\.param\s+{re.escape(name)}\s*=\s*)\S+", rf"\g<1>{value}", text)
        if not k:
            sys.exit(f"solver_study: no .param {name} in the deck")
    for e in args.sub:
        old, new = e.split("=>", 1)
        text, k = re.subn(rf"(?m){old}", new.replace("\\n", "\n"), text)
        if not k:
            sys.exit(f"solver_study: '{old}' is not in the deck")
    if args.tran:
        text, k = re.subn(r"(?m)^\.tran\s+.*$", f".tran {args.tran}", text, count=1)
        if not k:
            sys.exit("solver_study: the deck has no .tran line")
    ctl = re.search(r"(?m)^\.control\s*$", text)
    if not ctl:
        sys.exit("solver_study: the deck has no .control section")
    text = text[:ctl.end()] + "\n" + "\n".join(args.init) + text[ctl.end():]
    text = re.sub(r"(?m)^rusage all\s*$", "write study.raw\nrusage all", text, count=1)
    if "write study.raw" not in text:
        # a bench without the study decks' last lines: count its cost at the end of its .control section
        text, k = re.subn(r"(?m)^\.endc\s*$", "write study.raw\nrusage all\n.endc", text, count=1)
        if not k:
            sys.exit("solver_study: the deck has no .endc line")

    work = args.folder / "study" / args.label
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for f in args.folder.iterdir():
        # the cells, and the links signoff makes beside the deck (d_cosim's compiled logic among them);
        # not the run's own outputs (raw and meta files), which the rerun writes afresh in its folder
        if f.is_file() and not f.name.startswith(("run.", "study")) and f.suffix not in (".raw", ".meta"):
            os.symlink(f.resolve(), work / f.name)
    (work / "run.sp").write_text(text)
    init = next((p for p in args.folder.resolve().parents if (p / "spice" / ".spiceinit").is_file()), None)
    if init is None:
        sys.exit("solver_study: no spice/.spiceinit above the run folder")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init / "spice"))
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, capture_output=True, text=True,
                             timeout=args.timeout)
        log = out.stdout + out.stderr
        status = "ran"
    except subprocess.TimeoutExpired as e:
        log = (e.stdout or b"").decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        status = "timeout"
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    (work / "run.log").write_text(log)

    def num(pattern):
        m = re.search(pattern, log)
        return float(m.group(1)) if m else float("nan")

    stop = re.search(r"Timestep too small; time = ([0-9.eE+-]+).*?(trouble with node \"[^\"]+\")?$", log, re.M)
    if stop:
        status = "stop " + (stop.group(2) or "").replace("trouble with node ", "")
    raw = work / "study.raw"
    t_end = num(r"t_end_us = ([0-9.eE+-]+)")
    if t_end != t_end and raw.is_file():
        t_end = float(read_raw(raw)[1][-1, 0]) * 1e6
    if status == "ran" and t_end != t_end:
        status = "error"
    acc = num(r"Accepted timepoints = (\d+)")
    rej = num(r"Rejected timepoints = (\d+)")
    iters = num(r"Transient iterations = (\d+)")
    res = dict(label=args.label, t_end_us=t_end, accepted=acc, rejected=rej,
               acc_per_us=acc / t_end if t_end > 0 else float("nan"),
               rej_per_us=rej / t_end if t_end > 0 else float("nan"), cpu_s=round(cpu, 1),
               ms_per_point=1000 * cpu / acc if acc > 0 else float("nan"),
               newton_per_point=iters / (acc + rej) if acc > 0 else float("nan"), status=status)
    if raw.is_file():
        names, data = read_raw(raw)
        t = data[:, 0]
        clk = args.clock.lower()
        if clk in names:
            v = data[:, names.index(clk)]
            thr = 0.5 * np.nanmax(v)
            rises = np.nonzero((v[:-1] < thr) & (v[1:] >= thr))[0] + 1
            windows = args.window or [f"0:{t[-1]}"]
            per = {}
            for w in windows:
                a, b = (seconds(x) if not re.fullmatch(r"[0-9.eE+-]+", x) else float(x) for x in w.split(":"))
                rs = [k for k in rises if a <= t[k] <= b]
                counts = np.diff(rs)
                per[w] = (float(np.median(counts)) if len(counts) else float("nan"), len(counts))
            res["pts_per_cycle"] = {w: round(m, 1) for w, (m, n) in per.items()}
            res["cycles"] = {w: n for w, (m, n) in per.items()}
            if args.edges:
                a, b = (seconds(x) for x in args.edges.split(":"))
                rs = [k for k in rises if a <= t[k] <= b]
                res["each_cycle"] = [(round(t[k] * 1e9, 1), int(k2 - k)) for k, k2 in zip(rs, rs[1:])]
        else:
            res["pts_per_cycle"] = f"no {clk} in the raw file"
    print(json.dumps(res))
    with open(args.folder / "study" / "results.jsonl", "a") as f:
        f.write(json.dumps(dict(res, options=args.options, init=args.init, param=args.param, tran=args.tran, sub=args.sub)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
