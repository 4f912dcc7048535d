#!/usr/bin/env python3
"""The model bench (command bench "model"): the real-number model of FILEK (model/filek.sv) with its
parameters taken from short transistor decks at the corner it is given, run in Icarus and in Verilator.

signoff runs it from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
SIGNOFF_TEMP and SIGNOFF_CORNER set: once at the corner's temperature (the agreement row) and once at
85 C (the power-down row, at = {temp = 85}). Every deck is run afresh through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, one ngspice thread each, in SIGNOFF_DIR; nothing is cached and
nothing is read from another bench.

The decks (benches/model_*.sp; each deck's header says what drives and loads it), in the order run:
  model_drv.sp   the erase driver alone with Cstore at the sag level and the array's erase-gate load as
                 capacitance, on the specification's cut ramp (VDD to 0 in 1 us): the trip (V_TRIP), the
                 rail's delay and time constant (T_ERASE_DLY_NS, TAU_ERASE_NS, from its 50 % and 90 %
                 times) and its settled level (V_ERASE)
  model_cell.sp  one bitcell7 at VDD 0.95 V, ERASE stepped to 1.2 ... 0.5 V: the lowest level that
                 equalises it (V_EQ_K = level / 0.95 V) and its equalising time there (TAU_EQ_NS)
  model_cmp.sp   the comparator on slow VSTORE ramps: the armed and sag levels (V_ARMED_K, V_SAG_K)
  model_pump.sp  osc and doubler: a power-up burst, a sleep, a bench draw to the sag level (which also
                 gives Cstore), then the measured burst: VSTORE at each PH1 rise (the pump's
                 level V_PUMP_K, per-cycle factor A_PUMP, first-cycle share F_FIRST), frequency and start
                 (F_OSC_MHZ, T_OSC_START_NS), the burst's charge from VDD (Q_SW_PC) and Cstore
                 (C_STORE_PF)
  model_leak.sp  every block in power-down, armed and retaining, at 85 C only (the power-down row's run;
                 at another temperature it is not run and the model runs the cut alone): the current
                 from VDD with IBIAS (I_LEAK_VDD_UA) and the store's drain (R_STORE_MOHM = 2 VDD / drain)
  model_cut.sp   the comparison: the erase driver, Cstore and the whole array of real cells on the same
                 cut ramp: t_erase_tr_us, from VDD falling through min(1.08 V, VDD) to every cell's
                 |Q-QB| staying below 50 mV (design review DR-10); none of the model's parameters comes
                 from it
Then the model (model/filek.sv, the real rtl/topup.sv inside, model/filek_tb.sv around it) with those
parameters, in Icarus and in Verilator: power-up and arming, the key written, 1 ms of power-down with its
bursts, a cut at a sag, the restore, bad input.

Printed ("name = number"): i_pd_ua (the model's mean current from VDD over whole burst periods in
power-down, leakage, IBIAS and bursts included), t_erase_model_us, t_erase_tr_us, erase_err_pct
(|model - transistors| / transistors), q_burst_pc and t_burst_us (design review DR-11), every parameter
derived (p_NAME), each deck's own figures (DECK_NAME), the model's checks (errors, key_words_left,
refused_write_fails, bad_input_fails) and the CPU time of each deck and simulator (cpu_*_s; the
simulators' for the whole run, 1 ms of power-down and its bursts being nearly all of it: a benchmark
figure, not a timed test).

Exit status: 1 when a deck or a simulator fails, a figure cannot be read, or the two simulators
disagree; what could be measured is printed first, and what could not is said on stderr. Where the
driver deck shows the erase driver tripped with VDD in range (fs_hot; the 1.08 V corners at 85 C), the
exit is 1 and no model figure is printed: the model describes an armed, retaining macro, and that
corner has none. Where only the leak deck's array does not retain (the driver tripped there, or its
cells lost their state in the deck's start), the model runs the cut alone, with no drain and no
leakage (the erase time does not depend on them over its few microseconds), prints the erase figures,
leaves out i_pd_ua, q_burst_pc and t_burst_us, says why on stderr and exits 0: the power-down row
then fails at that run with no figure, and the agreement row is still judged.
"""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("drv", "cell", "cmp", "pump", "leak", "cut")
CELL_LEVELS = ("1.20", "1.10", "1.00", "0.90", "0.80", "0.70", "0.60", "0.50")
CELL_VDD = 0.95        # V: the cell deck's VDD
SPLIT_LIMIT = 0.05     # V: |Q-QB| of an erased cell (specification)
T_EQ_MAX_NS = 50.0     # ns: a level equalises the cell if it does so within this (plan: bitcell7 budget)
PD_US = 1000.0         # us: the model's power-down window
PD_TEMP = 85.0         # C: the power-down row's temperature (specification: at 85 C)
AGREE_PCT = 1.0        # %: Icarus and Verilator must agree this closely on i_pd_ua


class BenchError(Exception):
    """A figure that cannot be read or derived."""


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """The 'name = number' lines of a deck's or a simulator's output, as a dict of floats. A line whose
    value is not a number (an ngspice echo of a failed measure prints nothing after '=') is left out;
    the caller asks for what it needs with need()."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            val = float(m.group(2))
        except ValueError:
            continue
        if math.isfinite(val):
            out[m.group(1)] = val
    return out


def need(figs, name, deck):
    if name not in figs:
        raise BenchError(f"{deck}: no figure {name}")
    return figs[name]


def fit_pump(vcyc):
    """The pump's geometric approach to its level from VSTORE at successive PH1 rises: least squares
    of v[n+1] = a v[n] + b over cycles 3 onwards (the first cycle of a burst is its own share).
    Returns (a, vp, f_first), vp = b / (1 - a), f_first = (v2 - v1) / (vp - v1)."""
    ns = sorted(vcyc)
    if ns != list(range(1, len(ns) + 1)) or len(ns) < 6:
        raise BenchError(f"pump: VSTORE at cycles {ns}, need 1..N with N >= 6")
    v = [vcyc[n] for n in ns]
    xs, ys = v[2:-1], v[3:]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0.0:
        raise BenchError("pump: VSTORE did not move over the burst")
    a = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    b = my - a * mx
    if not 0.0 < a < 1.0:
        raise BenchError(f"pump: per-cycle factor {a:.4f} is not between 0 and 1 (no approach to a level)")
    vp = b / (1.0 - a)
    if vp <= v[0]:
        raise BenchError(f"pump: level {vp:.4f} V not above the start {v[0]:.4f} V")
    f_first = (v[1] - v[0]) / (vp - v[0])
    return a, vp, f_first


def erase_rise(t_half_ns, t_rise_ns):
    """The rail as a delayed first-order rise E = V (1 - exp(-(t - d)/tau)) through its 50 % and 90 %
    times after the trip: tau = (t90 - t50) / ln 5, d = t50 - tau ln 2."""
    if not 0.0 <= t_half_ns < t_rise_ns:
        raise BenchError(f"drv: 50 % at {t_half_ns} ns and 90 % at {t_rise_ns} ns are not in order")
    tau = (t_rise_ns - t_half_ns) / math.log(5.0)
    return max(t_half_ns - tau * math.log(2.0), 0.0), tau


def cell_threshold(teq):
    """From the cell deck's equalising times (ns, 999 = held) at the ERASE levels: the lowest level that
    equalises within T_EQ_MAX_NS with every level above it doing so too, and its time. Returns
    (v_eq, t_eq_ns). The threshold is put half a step below that level, toward the highest level that
    holds (the cell's own boundary lies between them)."""
    levels = sorted(teq, reverse=True)
    if not levels or levels[0] != max(levels):
        raise BenchError("cell: no levels")
    lowest = None
    for lvl in levels:
        if teq[lvl] <= T_EQ_MAX_NS:
            lowest = lvl
        else:
            break
    if lowest is None:
        raise BenchError(f"cell: no level equalises the cell (highest {levels[0]} V)")
    below = [lvl for lvl in levels if lvl < lowest]
    v_eq = 0.5 * (lowest + below[0]) if below else lowest
    return v_eq, teq[lowest]


def array_lines():
    """The cut and leak decks' array lines: a checkerboard (cell r, c holds q = VDD where r + c is
    even), one .ic a cell; the saved cell nodes; the worst and least |q-qb| over the 256 cells."""
    ic, save, dm = [], [], []
    for r in range(16):
        for c in range(16):
            q, qb = ("{vdd}", "0") if (r + c) % 2 == 0 else ("0", "{vdd}")
            ic.append(f".ic v(xarr.xr{r}c{c}.q)={q} v(xarr.xr{r}c{c}.qb)={qb}")
            save.append(f".save v(xarr.xr{r}c{c}.q) v(xarr.xr{r}c{c}.qb)")
            d = f"abs(v(xarr.xr{r}c{c}.q)-v(xarr.xr{r}c{c}.qb))"
            if not dm:
                dm += [f"let dmax = {d}", f"let dmin = {d}"]
            else:
                dm += [f"let dd = {d}", "let dmax = 0.5*(dmax + dd + abs(dmax - dd))",
                       "let dmin = 0.5*(dmin + dd - abs(dmin - dd))"]
    return {"@ARRAY_IC@": "\n".join(ic), "* @ARRAY_IC@": "\n".join(ic), "@SAVE@": "\n".join(save),
            "@DMAX@": "\n".join(dm)}


def child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run(cmd, log, cwd, timeout):
    """One child; its output to log; returns (returncode, output, cpu seconds)."""
    c0 = child_cpu()
    try:
        res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True,
                             timeout=timeout)
        rc, out = res.returncode, res.stdout + res.stderr
    except subprocess.TimeoutExpired as exc:
        rc, out = -1, f"time-out after {timeout} s\n{exc.stdout or ''}"
    Path(log).write_text(out)
    return rc, out, child_cpu() - c0


def run_deck(name, work, header, netlist, subs):
    """Writes benches/model_NAME.sp with the header and netlist included after its title line and its
    placeholder lines filled, runs it, and returns its figures and CPU seconds."""
    lines = (ROOT / "benches" / f"model_{name}.sp").read_text().split("\n")
    body = [subs.get(line.strip(), line) for line in lines[1:]]
    deck = [lines[0], f".include {header}", f".include {netlist}"] + body
    path = Path(work) / f"model_{name}.sp"
    path.write_text("\n".join(deck))
    rc, out, cpu = run(["ngspice", "-b", str(path)], Path(work) / f"model_{name}.log", work, 600)
    if rc != 0 or "Timestep too small" in out or "simulation(s) aborted" in out:
        raise BenchError(f"{name}: ngspice failed (exit {rc}; see model_{name}.log)")
    return parse_figures(out), cpu


def params_from(figs, vdd):
    """The model's parameters from the decks' figures (a dict of deck -> figures)."""
    p = {}
    drv = figs["drv"]
    p["V_TRIP"] = need(drv, "vtrip_v", "drv")
    p["V_ERASE"] = need(drv, "erase_v", "drv")
    p["T_ERASE_DLY_NS"], p["TAU_ERASE_NS"] = erase_rise(need(drv, "t_half_ns", "drv"),
                                                        need(drv, "t_rise_ns", "drv"))
    teq = {float(lvl): need(figs["cell"], f"teq_{lvl}", "cell") for lvl in CELL_LEVELS}
    v_eq, t_eq = cell_threshold(teq)
    p["V_EQ_K"] = v_eq / CELL_VDD
    p["TAU_EQ_NS"] = max(t_eq / math.log(CELL_VDD / SPLIT_LIMIT), 0.05)
    p["V_ARMED_K"] = need(figs["cmp"], "v_armed_v", "cmp") / vdd
    p["V_SAG_K"] = need(figs["cmp"], "v_sag_v", "cmp") / vdd
    pump = figs["pump"]
    vcyc = {int(k[5:]): v for k, v in pump.items() if re.fullmatch(r"vcyc_\d+", k)}
    a, vp, f_first = fit_pump(vcyc)
    freq = need(pump, "freq_mhz", "pump")
    c_store = need(pump, "c_store_pf", "pump")
    p["A_PUMP"], p["V_PUMP_K"], p["F_FIRST"] = a, vp / vdd, f_first
    p["F_OSC_MHZ"] = freq
    p["T_OSC_START_NS"] = max(need(pump, "t_osc_start_ns", "pump"), 0.0)
    p["C_STORE_PF"] = c_store
    dv = need(pump, "v_end_v", "pump") - need(pump, "v_start_v", "pump")
    cycles = freq * 1.5  # PH1 cycles in the deck's 1.5 us burst
    p["Q_SW_PC"] = (need(pump, "q_burst_pc", "pump") - 2.0 * c_store * dv) / cycles
    leak = figs.get("leak")
    if leak is None:
        # no power-down figures: the model runs the cut alone, with no drain and no leakage (over its
        # few microseconds the erase time does not depend on them)
        p["I_LEAK_VDD_UA"], p["R_STORE_MOHM"] = 0.0, 1.0e9
    else:
        p["I_LEAK_VDD_UA"] = need(leak, "i_vdd_ua", "leak")
        i_vs = need(leak, "i_vstore_na", "leak")
        if i_vs <= 0.0:
            raise BenchError(f"leak: the store's drain {i_vs} nA is not positive")
        p["R_STORE_MOHM"] = 2.0 * vdd / (i_vs * 1e-9) / 1e6
    for k, v in p.items():
        if not math.isfinite(v):
            raise BenchError(f"parameter {k} is not a number")
    return p


def write_params(path, p, vdd, pd_us):
    body = ", ".join(f".{k}({v:.6g})" for k, v in sorted(p.items()))
    Path(path).write_text(
        "// Written by benches/model.py (the model bench) at this run's corner: the model's parameters\n"
        "// from the transistor decks, the bench's VDD and power-down window.\n"
        f"`define FILEK_PARAMS {body}\n`define TB_VDD {vdd:.6g}\n`define TB_PD_US {pd_us:.1f}\n")


def main():
    env = os.environ
    try:
        work = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd = float(env["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        print(f"model: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({exc})",
              file=sys.stderr)
        return 2
    work.mkdir(parents=True, exist_ok=True)
    print(f"model: corner {env.get('SIGNOFF_CORNER', '?')}, VDD {vdd} V, {env.get('SIGNOFF_TEMP', '?')} C",
          file=sys.stderr)
    failures = []
    figs, cpu = {}, {}
    subs = array_lines()
    temp = float(env.get("SIGNOFF_TEMP", "nan"))
    for name in DECKS:
        drv = figs.get("drv")
        if name == "leak" and temp != PD_TEMP:
            print(f"model: leak deck not run at {temp} C: the power-down figures are the specification's at "
                  f"{PD_TEMP:.0f} C (signoff runs this bench there for the power-down row); the model runs the "
                  "cut alone", file=sys.stderr)
            figs[name] = None
            continue
        if name in ("leak", "cut") and drv is not None and drv.get("erase_pre_mv", 0.0) >= 50.0:
            print(f"model: {name} deck not run: the driver deck's ERASE was up before the cut (the driver "
                  "trips with VDD in range, and the array erases itself)", file=sys.stderr)
            figs[name] = None
            continue
        try:
            figs[name], cpu[name] = run_deck(name, work, header, netlist, subs)
        except BenchError as exc:
            failures.append(str(exc))
            figs[name] = None
            continue
        for k, v in figs[name].items():
            print(f"{name}_{k.replace('.', 'p')} = {v:.6g}")
        print(f"cpu_{name}_s = {cpu[name]:.1f}")

    # states that void the model's figures at this corner
    drv, leak, cut = figs.get("drv"), figs.get("leak"), figs.get("cut")
    if drv is not None and drv.get("erase_pre_mv", 0.0) >= 50.0:
        failures.append(f"drv: ERASE at {drv['erase_pre_mv']:.0f} mV before the cut: the erase driver has "
                        "tripped with VDD in range, so there is no armed macro to model here")
    # the leak deck's state: armed and retaining, or no power-down figures (printed as absent, so the
    # power-down row fails plainly with 'no line i_pd_ua'; the erase figures are still made)
    pd_ok = leak is not None
    if leak is None and temp == PD_TEMP and not failures:
        failures.append("leak: no figures")
    if leak is not None and (leak.get("erase_mv", 1e9) >= 50.0 or leak.get("cell_split_min_v", 0.0) < 0.5 * vdd):
        pd_ok = False
        print(f"model: leak: ERASE {leak.get('erase_mv', float('nan')):.0f} mV, smallest cell split "
              f"{leak.get('cell_split_min_v', float('nan')):.3f} V: the array does not retain in power-down in "
              f"this deck (the driver tripped, or the cells lost their state); its current, "
              f"{leak.get('i_sum_ua', float('nan')):.1f} uA (leak_i_sum_ua), is not a power-down current: "
              "no i_pd_ua, q_burst_pc or t_burst_us at this run", file=sys.stderr)
    if cut is not None and cut.get("erase_pre_mv", 0.0) >= 50.0:
        failures.append("cut: ERASE up before the cut (the driver has tripped with VDD in range)")

    t_tr = None
    if cut is not None:
        try:
            t_tr = need(cut, "t_erase_tr_us", "cut")
            if need(cut, "dmax_end_mv", "cut") >= SPLIT_LIMIT * 1000.0:
                raise BenchError("cut: the cells are not equal at the end of the run")
            print(f"t_erase_tr_us = {t_tr:.5f}")
        except BenchError as exc:
            failures.append(str(exc))
            t_tr = None

    if failures:
        print(f"cpu_spice_s = {sum(cpu.values()):.1f}", flush=True)
        for f in failures:
            print(f"model: {f}", file=sys.stderr)
        return 1

    try:
        p = params_from(figs if pd_ok else {k: v for k, v in figs.items() if k != "leak"}, vdd)
    except BenchError as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    for k, v in sorted(p.items()):
        print(f"p_{k.lower()} = {v:.6g}")
    write_params(work / "filek_params.svh", p, vdd, PD_US if pd_ok else 0.0)

    # the model in both simulators
    srcs = [str(work / "filek_tb_top.sv")]
    shutil.copy(ROOT / "model" / "filek_tb.sv", srcs[0])
    srcs += [str(ROOT / "model" / "filek.sv"), str(ROOT / "rtl" / "topup.sv")]
    results = {}
    rc, out, c_ic = run(["iverilog", "-g2012", "-Wall", "-I", str(work), "-o", str(work / "filek_tb.vvp")] + srcs,
                        work / "iverilog.log", work, 300)
    if rc != 0:
        print("model: iverilog failed (iverilog.log)", file=sys.stderr)
        return 1
    rc, out, c_iv = run(["vvp", "-n", str(work / "filek_tb.vvp")], work / "icarus.log", work, 300)
    if rc != 0 or "model_tb: end" not in out:
        print("model: the Icarus run failed (icarus.log)", file=sys.stderr)
        return 1
    results["icarus"] = parse_figures(out)
    mdir = work / "verilator"
    rc, out, c_vb = run(["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal", "-Wno-BLKSEQ",
                         "-O2", "--Mdir", str(mdir), "-I" + str(work), "--top-module", "filek_tb", "-o", "filek_tb"]
                        + srcs, work / "verilator_build.log", work, 600)
    if rc != 0:
        print("model: the Verilator build failed (verilator_build.log)", file=sys.stderr)
        return 1
    rc, out, c_vr = run([str(mdir / "filek_tb")], work / "verilator.log", work, 300)
    if rc != 0 or "model_tb: end" not in out:
        print("model: the Verilator run failed (verilator.log)", file=sys.stderr)
        return 1
    results["verilator"] = parse_figures(out)

    status = 0
    try:
        ic, vl = results["icarus"], results["verilator"]
        t_mod = need(ic, "t_erase_model_us", "icarus")
        t_mod_v = need(vl, "t_erase_model_us", "verilator")
        print(f"t_erase_model_us = {t_mod:.5f}")
        print(f"erase_err_pct = {100.0 * abs(t_mod - t_tr) / abs(t_tr):.3f}")
        print(f"erase_err_signed_pct = {100.0 * (t_mod - t_tr) / abs(t_tr):.3f}")
        for k in ("t_arm_us", "errors", "key_words_left", "refused_write_fails", "writes_refused",
                  "bad_input_fails"):
            print(f"{k} = {need(ic, k, 'icarus'):.6g}")
        print(f"t_erase_model_verilator_us = {t_mod_v:.5f}")
        if abs(t_mod - t_mod_v) > 0.005:
            print(f"model: Icarus and Verilator disagree on the erase time ({t_mod} and {t_mod_v} us)",
                  file=sys.stderr)
            status = 1
        if pd_ok:
            i_pd = need(ic, "i_pd_ua", "icarus")
            i_pd_v = need(vl, "i_pd_ua", "verilator")
            if need(ic, "n_bursts_pd", "icarus") < 2:
                raise BenchError("fewer than two bursts in the power-down window: no burst figures")
            print(f"i_pd_ua = {i_pd:.5g}")
            for k in ("q_burst_pc", "t_burst_us", "n_bursts_pd", "vstore_pd_min_v", "vstore_pd_max_v"):
                print(f"{k} = {need(ic, k, 'icarus'):.6g}")
            print(f"i_pd_verilator_ua = {i_pd_v:.5g}")
            if abs(i_pd - i_pd_v) > AGREE_PCT / 100.0 * abs(i_pd):
                print(f"model: Icarus and Verilator disagree on i_pd ({i_pd} and {i_pd_v} uA)", file=sys.stderr)
                status = 1
    except BenchError as exc:
        print(f"model: {exc}", file=sys.stderr)
        status = 1
    print(f"cpu_spice_s = {sum(cpu.values()):.1f}")
    print(f"cpu_icarus_s = {c_iv:.2f}")
    print(f"cpu_icarus_build_s = {c_ic:.2f}")
    print(f"cpu_verilator_s = {c_vr:.2f}")
    print(f"cpu_verilator_build_s = {c_vb:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
