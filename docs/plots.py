#!/usr/bin/env python3
"""The datasheet's main curves, from one powercycle run folder of a signoff run (CI's or a `signoff sim`).

usage: python3 docs/plots.py RUN_FOLDER LABEL [OUT_DIR]
       python3 docs/plots.py --worst-erasure SPEC_FOLDER LABEL [OUT_DIR]

With --worst-erasure, SPEC_FOLDER is a signoff run's spec folder: the run folder is the powercycle run
whose t_erase_us (its post.log) is the largest, i.e. the whole circuit's slowest erase; runs that
printed none (cut off) are not candidates.

RUN_FOLDER holds powercycle.raw and powercycle.meta (the whole circuit's deck writes them: VDD, ARMED,
ERASE, VSTORE, CLK, EN, WE, Q0..Q15 and dmax, the largest |Q-QB| over the 256 cells and the 16 output
latches). LABEL names the run and corner on every plot. Writes, into OUT_DIR (default docs/):
  plot_erase.png   the slower cut: VDD, ERASE, VSTORE and the worst cell's |Q-QB| (dmax)
  plot_arming.png  power-up: VDD, VSTORE with its top-up bursts, ARMED
  plot_read.png    the first read of the key: CLK and Q0..Q3
Needs matplotlib (PyPI), which nothing in CI uses. A missing or garbled file, or a run with no cut or no
read, stops it with an error and writes nothing.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import powercycle_measure as pm  # noqa: E402  (the whole circuit's raw reader and crossing finder)


def post_figures(post):
    """{name: value} of a run's post.log lines 'name = number' (powercycle_measure.py's output)."""
    figs = {}
    for line in post.read_text().splitlines():
        name, _, value = line.partition("=")
        if value.strip():
            figs[name.strip()] = float(value)
    return figs


def main(argv):
    if argv and argv[0] == "--worst-erasure":
        if len(argv) not in (3, 4):
            print(__doc__, file=sys.stderr)
            return 2
        spec = Path(argv[1])
        worst = None
        for post in sorted((spec / "powercycle").glob("*/post.log")):
            try:
                v = post_figures(post).get("t_erase_us")
            except ValueError as e:
                print(f"plots.py: {post}: {e}", file=sys.stderr)
                return 1
            if v is not None and (worst is None or v > worst[0]):
                worst = (v, post.parent.name)
        if worst is None:
            print(f"plots.py: no powercycle run in {spec} printed t_erase_us", file=sys.stderr)
            return 1
        where = worst[1].replace("_sample_", " sample ")
        argv = [str(spec / "powercycle" / worst[1]), f"{argv[2]}, {where} (slowest erase, {worst[0]:+.3f} us)"] + argv[3:]
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run, label = Path(argv[0]), argv[1]
    out = Path(argv[2]) if len(argv) == 3 else Path(__file__).resolve().parent
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("plots.py: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    try:
        w = pm.read_raw(run / "powercycle.raw")
        meta = pm.read_meta(run / "powercycle.meta")
        t = [x * 1e6 for x in pm.need("time", w)]
        vdd, erase, vstore = pm.need("v(vdd)", w), pm.need("v(erase)", w), pm.need("v(vstore)", w)
        armed, clk, en, we = pm.need("v(armed)", w), pm.need("v(clk)", w), pm.need("v(en)", w), pm.need("v(we)", w)
        dmax = pm.need("dmax", w)
        q = [pm.need(f"v(q{b})", w) for b in range(4)]
    except pm.MeasureError as e:
        print(f"plots.py: {e}", file=sys.stderr)
        return 1
    ts = pm.need("time", w)
    level = meta["vdd"]
    cuts = pm.crossings(ts, vdd, level - pm.CUT_DROP, rising=False)
    reads = [r for r in pm.crossings(ts, clk, level / 2, rising=True)
             if pm.at(ts, en, r) > level / 2 and pm.at(ts, we, r) < level / 2]
    arm = pm.crossings(ts, armed, level / 2, rising=True)
    if not cuts or not reads or not arm:
        print("plots.py: the run has no cut, no read or no ARMED edge", file=sys.stderr)
        return 1

    def window(a, b):
        return [k for k, x in enumerate(ts) if a <= x <= b]

    def small(title):
        fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
        ax.set_title(f"{title}\n{label}", fontsize=9)
        ax.set_xlabel("time (us)", fontsize=8)
        ax.tick_params(labelsize=8)
        ax.grid(alpha=0.3)
        return fig, ax

    # the slower of the two cuts (te1_us, te2_us in the run's post.log; the first where it has none):
    # from 0.3 us before it starts to 3 us after
    te = post_figures(run / "post.log") if (run / "post.log").exists() else {}
    k_cut = 1 if len(cuts) > 1 and te.get("te2_us", -1e9) > te.get("te1_us", -1e9) else 0
    ks = window(cuts[k_cut] - 0.3e-6, cuts[k_cut] + 3.0e-6)
    fig, ax = small(f"Loss of supply: the erase (cut {k_cut + 1} of the run)")
    for y, name in ((vdd, "VDD"), (erase, "ERASE"), (vstore, "VSTORE"), (dmax, "worst |Q-QB|")):
        ax.plot([t[k] for k in ks], [y[k] for k in ks], label=name, lw=1.2)
    ax.set_ylabel("V", fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out / "plot_erase.png")

    # power-up to 1 us after ARMED
    ks = window(0.0, arm[0] + 1.0e-6)
    fig, ax = small("Power-up: the store charged, ARMED")
    for y, name in ((vdd, "VDD"), (vstore, "VSTORE"), (armed, "ARMED")):
        ax.plot([t[k] for k in ks], [y[k] for k in ks], label=name, lw=1.2)
    ax.set_ylabel("V", fontsize=8)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(out / "plot_arming.png")

    # the first read: 2 ns before CLK rises to 8 ns after (in ns)
    r = reads[0]
    ks = window(r - 2e-9, r + 8e-9)
    fig, ax = small("A read: CLK and Q0..Q3 (first word of the key)")
    ax.set_xlabel("time from CLK rising (ns)", fontsize=8)
    xs = [(ts[k] - r) * 1e9 for k in ks]
    ax.plot(xs, [clk[k] for k in ks], label="CLK", lw=1.2)
    for b in range(4):
        ax.plot(xs, [q[b][k] for k in ks], label=f"Q{b}", lw=1.0)
    ax.set_ylabel("V", fontsize=8)
    ax.legend(fontsize=7, loc="center right")
    fig.tight_layout()
    fig.savefig(out / "plot_read.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
