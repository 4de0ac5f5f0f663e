#!/usr/bin/env python3
"""kulora flatness: the DECAY trim search (a command bench).

Row: flatness (flatness.dev_pct) and its stretch row.
For one corner and sample, signoff runs this from the project's root with SIGNOFF_DIR,
SIGNOFF_HEADER (models, temperature, supplies) and SIGNOFF_NETLIST (the cells) set.
Each run is the whole top cell with its sequencer: one 200 us cathodic phase at CODE 48
on the 1 mA range into the bench load (3.7 kOhm + 240 nF), TRIG at 3 us, DECAY = d.
The run ends 1.5 us after the reading at 200 us, and runs with bypass off (see the
simulator accuracy in doc/design.md).
    Ve(t) = V(E2) - V(E1), the phase starting when E2's sink opens;
    dev(d) = the largest (Ve(t) - Ve(10 us)) / Ve(10 us) over 10..200 us, with its sign.
The search brackets the sign change of Ve(200 us) - Ve(10 us) (rising: too little leak)
from DECAY 10, probing where the known slopes extrapolate to zero (bisection when that
could overrun the budget), then keeps the better of the two codes around the sign
change: at most 6 runs, and 2 when the sign change lies next to DECAY 10 and the slope
is near linear in DECAY.
Prints dev_pct (the chosen code's |dev|), decay_code and runs. Exits non-zero when a
simulation fails or gives no record.
"""
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

DECK = """kulora flatness run, DECAY = {d}
.include {header}
.include {netlist}
.include benches/top_common.inc
.include benches/clock.inc
.model kulora_seq d_cosim(simulation="{root}/build/rtl/kulora_seq.so")
.option {options}
VTRG trg_s 0 pwl(0 0 3u 0 3.005u {{vdd}} 6u {{vdd}} 6.005u 0)
RTRG trg_s trig 1k
* CODE 48 = 110000, RANGE 1, PW 200 = 11001000
RC5 hi_s c5 1k
RC4 hi_s c4 1k
RC3 lo_s c3 1k
RC2 lo_s c2 1k
RC1 lo_s c1 1k
RC0 lo_s c0 1k
RRG hi_s rng 1k
{decay_pins}
RP7 hi_s p7 1k
RP6 hi_s p6 1k
RP5 lo_s p5 1k
RP4 lo_s p4 1k
RP3 hi_s p3 1k
RP2 lo_s p2 1k
RP1 lo_s p1 1k
RP0 lo_s p0 1k
RLOAD e2 nl 3.7k
VLOAD nl nc 0
CLOAD nc e1 240n
.save v(e1) v(e2) v(xdut.snk_e2)
.control
set wr_singlescale
set wr_vecnames
tran 50n 229u 0 0.1u
wrdata {table} v(e1) v(e2) v(xdut.snk_e2)
.endc
.end
"""


# Bypass off: with bypass on, ngspice skips re-evaluating devices whose terminals barely
# moved, and the slow leak ramp on the storage gate was lost (DECAY 11 read +60 mV at tt,
# extracted, against -34 mV with bypass off at any reltol down to 1e-5).
OPTIONS = "klu bypass=0"


def decay_pins(d):
    return "\n".join(f"RK{b} {'hi_s' if (d >> b) & 1 else 'lo_s'} k{b} 1k" for b in range(4))


def phase_start(t, snk, hold=10e-6):
    """The first fall of E2's sink control through 0.9 V after which it stays low for at
    least `hold` (the controls settle for a few ns at power-up; the phase lasts 200 us)."""
    for k in range(1, len(t)):
        if snk[k - 1] > 0.9 >= snk[k]:
            end = t[k] + hold
            if end <= t[-1] and all(snk[j] <= 0.9 for j in range(k, len(t)) if t[j] <= end):
                return t[k]
    raise measure.MeasureError("E2's sink never opened for a phase: no cathodic phase")


def evaluate(table):
    """(dev in %, slope sign) of one run's record."""
    cols = measure.read_table(table)
    t = measure.column(cols, "time")
    e1 = measure.column(cols, "v(e1)")
    e2 = measure.column(cols, "v(e2)")
    snk = measure.column(cols, "v(xdut.snk_e2)")
    t0 = phase_start(t, snk)
    ve = [b - a for a, b in zip(e1, e2)]
    dev = measure.flatness(t, ve, t0=t0)
    slope = measure.interp(t, ve, t0 + 200e-6) - measure.interp(t, ve, t0 + 10e-6)
    return dev, slope


def bisections(width):
    """Probes that bisection needs to shrink a bracket of this width to one code."""
    return max(0, math.ceil(math.log2(width))) if width > 1 else 0


def guess(a, b, seen):
    """Where a straight line through the nearest known slopes crosses zero, or one code past
    a lone known point toward the sign change. None when the slopes give no crossing."""
    known = sorted(seen, key=lambda d: min(abs(d - a), abs(d - b)))
    if len(known) == 1:
        d = known[0]
        return d + 1 if seen[d][1] > 0 else d - 1
    d1, d2 = known[0], known[1]
    s1, s2 = seen[d1][1], seen[d2][1]
    if s1 == s2:
        return None
    return d1 - s1 * (d2 - d1) / (s2 - s1)


def search(run, lo=0, hi=15, start=10, budget=6):
    """The DECAY trim over codes lo..hi, from the code `start`. run(d) returns (dev, slope).
    Each probe is where the known slopes extrapolate to zero, or the middle of the bracket
    when that guess could not close the bracket by bisection within the budget. Codes below
    lo count as rising, above hi as falling. Returns (best code, its dev, runs made)."""
    seen = {}

    def get(d):
        if d not in seen:
            if len(seen) >= budget:
                raise measure.MeasureError("trim search over its run budget")
            seen[d] = run(d)
        return seen[d]

    a, b = lo - 1, hi + 1          # a: last known rising, b: first known falling
    probe = min(max(start, lo), hi)
    while True:
        if get(probe)[1] > 0:
            a = probe
        else:
            b = probe
        if b - a <= 1:
            break
        left = budget - len(seen) - 1
        x = guess(a, b, seen)
        probe = (a + b) // 2
        if x is not None:
            g = min(max(round(x), a + 1), b - 1)
            if bisections(max(g - a, b - g)) <= left:
                probe = g
    cands = [d for d in (a, b) if lo <= d <= hi]
    best = min(cands, key=lambda d: abs(get(d)[0]))
    return best, get(best)[0], len(seen)


def main():
    root = os.getcwd()
    run_dir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (run_dir and header and netlist):
        print("flatness.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set",
              file=sys.stderr)
        return 2
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT.format(root=root))

    def run(d):
        table = f"flat_{d}.txt"
        deck = os.path.join(run_dir, f"flat_{d}.sp")
        with open(deck, "w") as f:
            f.write(DECK.format(d=d, header=header, netlist=netlist, root=root,
                                options=OPTIONS, decay_pins=decay_pins(d), table=table))
        with open(os.path.join(run_dir, f"flat_{d}.log"), "w") as log:
            rc = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT).returncode
        if rc != 0:
            raise measure.MeasureError(f"ngspice failed on DECAY = {d} (exit {rc})")
        dev, slope = evaluate(os.path.join(run_dir, table))
        print(f"# DECAY {d}: dev {dev:.3f} %, Ve(200 us) - Ve(10 us) is {slope * 1e3:.2f} mV",
              flush=True)
        return dev, slope

    try:
        best, dev, runs = search(run)
    except measure.MeasureError as e:
        print(f"flatness.py: {e}", file=sys.stderr)
        return 1
    print(f"dev_pct = {abs(dev):.4g}")
    print(f"decay_code = {best}")
    print(f"runs = {runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
