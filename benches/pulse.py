#!/usr/bin/env python3
"""make pulse: one biphasic pulse of the whole channel at typical, with decay (DECAY 10)
and with constant current (DECAY 0). Runs the channel bench through
`signoff sim signoff/kulora.toml channel --corner tt --at decay=0,10` (extracted copier), prints
its figures, and plots the electrode voltage V(E2) - V(E1) and the load current of both
runs into doc/pulse.png."""
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

OUT = "doc/pulse.png"


def main():
    cmd = ["signoff", "sim", "signoff/kulora.toml", "channel", "--corner", "tt",
           "--at", "decay=0,10"]
    print("$ " + " ".join(cmd), flush=True)
    rc = subprocess.run(cmd).returncode
    if rc != 0:
        return rc
    tables = sorted(glob.glob("build/signoff/kulora.sim.channel/spec/channel/*/pulse.txt"))
    runs = {}
    for path in tables:
        m = re.search(r"decay[_=](\d+)(\.0+)?$", os.path.basename(os.path.dirname(path)))
        if m:
            runs[m.group(1)] = path
    if set(runs) != {"0", "10"}:
        print(f"pulse.py: expected the records of decay 0 and 10, found {tables}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for d, label in (("10", "DECAY 10 (decaying current)"), ("0", "DECAY 0 (constant current)")):
        cols = measure.read_table(runs[d])
        t = [x * 1e6 for x in measure.column(cols, "time")]
        ve = [b - a for a, b in zip(measure.column(cols, "v(e1)"), measure.column(cols, "v(e2)"))]
        il = [x * 1e6 for x in measure.column(cols, "i(vload)")]
        ax1.plot(t, ve, label=label)
        ax2.plot(t, il, label=label)
    ax1.set_ylabel("V(E2) - V(E1) [V]")
    ax2.set_ylabel("load current [uA]")
    ax2.set_xlabel("time [us]")
    ax1.legend(fontsize=8)
    ax1.grid(True, alpha=0.3)
    ax2.grid(True, alpha=0.3)
    fig.suptitle("kulora, code 48, 1 mA range, 3.7 kOhm + 240 nF, tt 27 C\n"
                 "extracted copier, other blocks schematic; run: make pulse (signoff sim channel --corner tt)", fontsize=9)
    fig.tight_layout()
    os.makedirs("doc", exist_ok=True)
    fig.savefig(OUT, dpi=90)
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
