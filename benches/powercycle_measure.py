#!/usr/bin/env python3
"""The powercycle bench's measurement (signoff runs it as the bench's post, after each run of
benches/powercycle.sp): it reads powercycle.raw and powercycle.meta from the run folder ($SIGNOFF_DIR, or
the folder given as its argument) and prints the figures as `name = number`.

Rules (the review of the first landing, RV-4, RV-7 and RV-13):
- The run must have reached its end: the last time point is the deck's stop time within one step, and
  every read the host makes is in the waveform. Otherwise no figure is printed and the exit is non-zero.
- vth = min(1.08 V, the corner's VDD) less 5 mV: VDD behind 0.5 Ohm never quite reaches 1.08 V at the
  1.08 V corners. A figure whose crossing is not found is not printed, and the exit is non-zero.
- t_arm_us: VDD rising through vth at the first power-up, to ARMED rising through VDD/2 (before the
  first cut). arm_margin_mv: VSTORE then, less the armed level scaled with VDD, 2.00 V x VDD/1.08 V
  (design review DR-6).
- rail_idle_mv: the highest ERASE at any time point with VDD >= vth, over the whole run. rail_peak_v:
  the highest ERASE over the whole run.
- Cuts, found from VDD: each starts where VDD falls through the corner's VDD less 20 mV (17-19 ns into
  the 1 us ramp; exactly two such falls); VDD reaches 0 where it next falls through 5 mV; the supply
  is back where VDD next rises through 5 mV. te1_us, te2_us: from VDD reaching 0 until the worst
  |Q-QB| over every cell and output latch (dmax) falls through 50 mV for the last time before the
  supply is back; negative (the cut's start less VDD reaching 0) where dmax stays below 50 mV from the
  cut's start on; the whole off time where it is still above 50 mV when the supply is back.
  t_erase_us: the worse (larger) of the two. vstore_cut1_v, vstore_cut2_v: VSTORE at each cut's start.
  resid1_mv, resid2_mv: dmax when the supply is back.
- Reads: CLK rising through VDD/2 with EN above and WE below VDD/2; exactly READS of them (the host's
  count), in the host's order: the key's 16, the first power-up's 16, the complement's 16, the second
  power-up's 16, words 0..15 in each. Q is sampled 8 ns after each such CLK rise, a bit being 1 above
  VDD/2. errors: key and complement bits read back wrong. diff_bits: bits that differ between the two
  power-up reads of each word.
The key and READS are read from the bench host (benches/powercycle_host.sv), where they are kept.
"""
import array
import os
import re
import sys
from pathlib import Path

HOST = Path(__file__).resolve().parent / "powercycle_host.sv"
VDD_OK = 1.08           # V: the low end of the supply range
VTH_MARGIN = 0.005      # V: below min(1.08 V, VDD) (RV-13)
CUT_DROP = 0.020        # V: a cut starts where VDD falls this far below the corner's level
ZERO = 0.005            # V: VDD 'at 0'
EQUAL = 0.050           # V: |Q-QB| below this is erased
SAMPLE = 8e-9           # s: Q sampled this long after a read's CLK rise
ARMED_LEVEL = 2.00      # V at VDD 1.08 V, scaled with VDD (DR-6)


class MeasureError(Exception):
    """The input cannot give a figure (cut-off run, missing or garbled file, crossing not found)."""


def host_constants(path=HOST):
    """The key (16 words) and READS from the host's source."""
    text = Path(path).read_text()
    match = re.search(r"KEYS\s*=\s*\{([^}]*)\}", text)
    reads = re.search(r"localparam\s+int\s+READS\s*=\s*(\d+)\s*;", text)
    if not match or not reads:
        raise MeasureError(f"{path}: no KEYS or READS line")
    key = [int(word) for word in re.findall(r"16'd(\d+)", match[1])]
    if len(key) != 16 or any(word >= 1 << 16 for word in key):
        raise MeasureError(f"{path}: the key must be 16 words of 16 bits")
    return key, int(reads[1])


def read_raw(path):
    """A binary ngspice raw file of one real plot: {lower-case name: array of floats}."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path.name}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in header:
        if in_vars and line.startswith("\t"):
            parts = line.split()
            names.append(parts[1].lower())
            continue
        in_vars = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_vars = True
    try:
        nvars, npoints = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path.name}: no variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(names) != nvars:
        raise MeasureError(f"{path.name}: garbled header")
    values = array.array("d")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * nvars * npoints:
        raise MeasureError(f"{path.name}: {len(body)} bytes of data for {nvars} x {npoints} values")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    return {name: values[k::nvars] for k, name in enumerate(names)}


def read_meta(path):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} is missing")
    meta = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) == 2:
            try:
                meta[parts[0]] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path.name}: garbled line '{line}'") from None
    for name in ("vdd", "t_stop", "t_step"):
        if name not in meta:
            raise MeasureError(f"{path.name}: no {name}")
    return meta


def crossings(t, v, level, rising, start=0.0, stop=float("inf")):
    """Times where v passes through level (rising or falling), by linear interpolation, in [start, stop]."""
    found = []
    for k in range(1, len(t)):
        if t[k] < start or t[k - 1] > stop:
            continue
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            when = t[k - 1] + (t[k] - t[k - 1]) * (a / (a - b))
            if start <= when <= stop:
                found.append(when)
    return found


def at(t, v, when):
    """v at time when, linearly interpolated."""
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:.4g} s is outside the run")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def need(name, waves):
    if name not in waves:
        raise MeasureError(f"powercycle.raw has no vector {name}")
    return waves[name]


def measure(waves, meta, key, reads_expected):
    """(figures, problems): figures {name: value}; problems lists what could not be measured. Raises
    MeasureError where no figure at all may be printed (a cut-off run, a missing vector)."""
    t = need("time", waves)
    vdd_w, armed = need("v(vdd)", waves), need("v(armed)", waves)
    erase, vstore = need("v(erase)", waves), need("v(vstore)", waves)
    clk, en, we = need("v(clk)", waves), need("v(en)", waves), need("v(we)", waves)
    q = [need(f"v(q{b})", waves) for b in range(16)]
    dmax = need("dmax", waves)
    vdd, t_stop, t_step = meta["vdd"], meta["t_stop"], meta["t_step"]
    if len(t) < 2 or any(t[k] < t[k - 1] for k in range(1, len(t))):
        raise MeasureError("powercycle.raw: time is not increasing")
    # RV-7: the run reached its end
    if abs(t[-1] - t_stop) > t_step:
        raise MeasureError(f"the run stopped at {t[-1] * 1e6:.4f} us of {t_stop * 1e6:.4f} us")
    half = vdd / 2
    vth = min(VDD_OK, vdd) - VTH_MARGIN
    figures, problems = {}, []

    # ---- reads (the count must be the host's, else no figure at all: the run is not the host's)
    rises = crossings(t, clk, half, rising=True)
    reads = [r for r in rises if at(t, en, r) > half and at(t, we, r) < half]
    if len(reads) != reads_expected:
        raise MeasureError(f"{len(reads)} reads in the waveform, the host makes {reads_expected}")
    if reads[-1] + SAMPLE > t[-1]:
        raise MeasureError("the host's last read is not complete in the run")
    words = []
    for r in reads:
        words.append(sum(1 << b for b in range(16) if at(t, q[b], r + SAMPLE) > half))
    key_r, pu1, comp_r, pu2 = words[0:16], words[16:32], words[32:48], words[48:64]
    figures["errors"] = sum(bin(key_r[k] ^ key[k]).count("1") + bin(comp_r[k] ^ (key[k] ^ 0xFFFF)).count("1")
                            for k in range(16))
    figures["diff_bits"] = sum(bin(pu1[k] ^ pu2[k]).count("1") for k in range(16))

    # ---- cuts, from VDD
    starts = crossings(t, vdd_w, vdd - CUT_DROP, rising=False)
    if len(starts) != 2:
        problems.append(f"{len(starts)} cuts found in VDD, the host makes 2")
        cuts = []
    else:
        cuts = starts
    te = []
    for n, tc in enumerate(cuts, start=1):
        zero = crossings(t, vdd_w, ZERO, rising=False, start=tc)
        if not zero:
            problems.append(f"cut {n}: VDD never reaches 0")
            continue
        t0 = zero[0]
        back = crossings(t, vdd_w, ZERO, rising=True, start=t0)
        if not back:
            problems.append(f"cut {n}: the supply never comes back")
            continue
        tr = back[0]
        window = [k for k in range(len(t)) if tc <= t[k] <= tr]
        above = [k for k in window if dmax[k] >= EQUAL]
        if not above:
            t_eq = tc                                   # equal before the cut: negative
        elif above[-1] == window[-1]:
            t_eq = tr                                   # still unequal when the supply is back
        else:
            k = above[-1]
            a, b = dmax[k] - EQUAL, dmax[k + 1] - EQUAL
            t_eq = t[k] + (t[k + 1] - t[k]) * (a / (a - b))
        te.append((t_eq - t0) * 1e6)
        figures[f"te{n}_us"] = te[-1]
        figures[f"vstore_cut{n}_v"] = at(t, vstore, tc)
        figures[f"resid{n}_mv"] = at(t, dmax, tr) * 1000
    if len(te) == 2:
        figures["t_erase_us"] = max(te)

    # ---- arming (RV-13), at the first power-up, before the first cut
    before = cuts[0] if cuts else t[-1]
    up = crossings(t, vdd_w, vth, rising=True, stop=before)
    if not up:
        problems.append(f"VDD never rises through {vth:.3f} V before the first cut")
    else:
        arm = crossings(t, armed, half, rising=True, start=up[0], stop=before)
        if not arm:
            problems.append("ARMED never rises through VDD/2 after VDD reached vth, before the first cut")
        else:
            figures["t_arm_us"] = (arm[0] - up[0]) * 1e6
            figures["arm_margin_mv"] = (at(t, vstore, arm[0]) - ARMED_LEVEL * vdd / VDD_OK) * 1000

    # ---- the erase rail (RV-4)
    idle = [erase[k] for k in range(len(t)) if vdd_w[k] >= vth]
    if not idle:
        problems.append(f"VDD never at or above {vth:.3f} V")
    else:
        figures["rail_idle_mv"] = max(idle) * 1000
    figures["rail_peak_v"] = max(erase)
    return figures, problems


ORDER = ["t_arm_us", "arm_margin_mv", "errors", "t_erase_us", "te1_us", "te2_us", "rail_idle_mv",
         "rail_peak_v", "diff_bits", "vstore_cut1_v", "vstore_cut2_v", "resid1_mv", "resid2_mv"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        key, reads_expected = host_constants()
        waves = read_raw(folder / "powercycle.raw")
        meta = read_meta(folder / "powercycle.meta")
        figures, problems = measure(waves, meta, key, reads_expected)
    except MeasureError as error:
        print(f"powercycle_measure: no figure: {error}")
        return 1
    for name in ORDER:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for problem in problems:
        print(f"powercycle_measure: not measured: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
