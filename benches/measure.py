#!/usr/bin/env python3
"""Kulora's own measurements: INL and DNL, flatness, the comparator's offset, and the
DECAY trim search's choice. Each reads a table that an ngspice deck wrote with
`set wr_singlescale` and `set wr_vecnames`, and prints figures as "name = number".

Used as a bench's post script (signoff sets SIGNOFF_DIR to the run's folder):
    python3 benches/measure.py linearity     reads lin.txt
    python3 benches/measure.py offset        reads offset.txt
A table that is missing, empty, garbled or short of what the measurement needs raises
MeasureError, and the script exits non-zero: a measurement that can't be made is never
a pass or a zero.
"""
import math
import os
import sys


class MeasureError(Exception):
    """The input can't give the figure."""


def read_table(path):
    """Read an ngspice wrdata table with a header line of vector names.
    Returns {name: [floats]}. Every row must have as many numbers as the header."""
    if not os.path.isfile(path):
        raise MeasureError(f"no table {path}")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    head = lines[0]
    cols = {h: [] for h in head}
    if len(cols) != len(head):
        raise MeasureError(f"{path}: repeated column names")
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != len(head):
            raise MeasureError(f"{path}:{n}: {len(row)} fields, header has {len(head)}")
        try:
            vals = [float(x) for x in row]
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number in {row}")
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise MeasureError(f"{path}:{n}: nan or inf")
        for h, v in zip(head, vals):
            cols[h].append(v)
    return cols


def column(cols, name):
    for key in cols:
        if key.lower() == name.lower():
            return cols[key]
    raise MeasureError(f"no column {name}; have {', '.join(cols)}")


def windows(t, flag, level):
    """Intervals (t_start, t_end) where flag is above level; an interval still open at
    the end of the record is not complete and is dropped."""
    out, start = [], None
    for i in range(len(t)):
        hi = flag[i] > level
        if hi and start is None:
            start = t[i]
        elif not hi and start is not None:
            out.append((start, t[i]))
            start = None
    return out


def mean_over(t, y, a, b):
    """Time average of y over [a, b] by the trapezoid rule on the simulator's own,
    uneven time points (with the ends interpolated)."""
    if not b > a:
        raise MeasureError(f"empty interval {a}..{b}")
    if a < t[0] or b > t[-1]:
        raise MeasureError(f"interval {a}..{b} outside the record {t[0]}..{t[-1]}")
    pts = [(a, interp(t, y, a))]
    pts += [(t[i], y[i]) for i in range(len(t)) if a < t[i] < b]
    pts.append((b, interp(t, y, b)))
    area = sum((pts[i + 1][0] - pts[i][0]) * (pts[i + 1][1] + pts[i][1]) / 2
               for i in range(len(pts) - 1))
    return area / (b - a)


def interp(t, y, x):
    if x < t[0] or x > t[-1]:
        raise MeasureError(f"time {x} outside the record")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


# ---- linearity ----

def inl_dnl(levels):
    """End-point INL and DNL of a 64-level transfer, in LSB of the end-point line.
    Returns (inl per code, dnl per code 1..63, lsb). The sign of the transfer is
    taken from the end points, so a falling transfer is judged as well as a rising one."""
    n = len(levels)
    if n != 64:
        raise MeasureError(f"{n} code levels, need 64")
    lsb = (levels[-1] - levels[0]) / (n - 1)
    if lsb == 0:
        raise MeasureError("the transfer has no span")
    inl = [(levels[k] - levels[0]) / lsb - k for k in range(n)]
    dnl = [(levels[k] - levels[k - 1]) / lsb - 1 for k in range(1, n)]
    return inl, dnl, lsb


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("nothing to pick from")
    return max(values, key=abs)


def linearity(path, window=1e-6):
    cols = read_table(path)
    t = column(cols, "time")
    i = column(cols, "i(vread)")
    win = column(cols, "v(busy)")
    # a high BUSY shorter than the averaging window is no read (the bench's outputs settle
    # for a few ns at power-up); the count check below catches a read that went missing
    spans = [(a, b) for a, b in windows(t, win, 0.9) if b - a >= window]
    if len(spans) != 64:
        raise MeasureError(f"{len(spans)} read windows, need 64")
    # average over each window's last microsecond (a read lasts 2 to 8 us; its start settles)
    levels = [mean_over(t, i, max(a, b - window), b) for a, b in spans]
    inl, dnl, lsb = inl_dnl(levels)
    # dnl1_lsb: the step from code 0 to code 1, which replicates from storage gates at VSS
    return {"inl_lsb": abs(worst(inl)), "dnl_lsb": abs(worst(dnl)), "dnl1_lsb": dnl[0],
            "lsb_ua": abs(lsb) * 1e6, "i63_ua": abs(levels[-1]) * 1e6}


# ---- flatness ----

def flatness(t, ve, t_ref=10e-6, t_end=200e-6, t0=0.0):
    """Largest |Ve(t) - Ve(t_ref)| / Ve(t_ref), in percent, over t_ref..t_end after the
    phase start t0, with its sign (positive: the electrode voltage rose)."""
    a, b = t0 + t_ref, t0 + t_end
    v_ref = interp(t, ve, a)
    if v_ref == 0:
        raise MeasureError("Ve(10 us) is zero")
    inside = [ve[k] for k in range(len(t)) if a <= t[k] <= b] + [interp(t, ve, b)]
    if len(inside) < 10:
        raise MeasureError("too few points in the phase")
    dev = [(v - v_ref) / v_ref * 100 for v in inside]
    return worst(dev)


def trim_step(lo, hi, slope):
    """One step of the DECAY bisection. slope > 0 (the electrode voltage still rises:
    too little decay) moves lo up; slope < 0 (it falls: too much) moves hi down."""
    mid = (lo + hi) // 2
    if slope > 0:
        return mid, hi
    return lo, mid


# ---- comparator offset ----

def offset(path):
    """The input offset from a slow triangle: the mean of the trip point on the rising
    ramp (OUT goes high) and on the falling ramp (OUT goes low), in mV. Needs exactly one
    rising and one falling crossing of OUT through the middle of its swing once the
    input has started to move."""
    cols = read_table(path)
    t = column(cols, "time")
    vin = column(cols, "v(vin)")
    out = column(cols, "v(out)")
    half = (max(out) + min(out)) / 2
    if max(out) - min(out) < 0.9:
        raise MeasureError("the comparator's output never switched")
    # trips count only once the triangle has left its starting level (the output may
    # settle from its off state while EN rises before that)
    start = next((k for k in range(len(t)) if abs(vin[k] - vin[0]) > 1e-4), None)
    if start is None:
        raise MeasureError("the input never moved")
    ups, downs = [], []
    for k in range(max(start, 1), len(t)):
        if out[k - 1] <= half < out[k]:
            ups.append(k)
        elif out[k - 1] > half >= out[k]:
            downs.append(k)
    if len(ups) != 1 or len(downs) != 1:
        raise MeasureError(f"{len(ups)} rising and {len(downs)} falling trips, need one each")

    def at(k):
        f = (half - out[k - 1]) / (out[k] - out[k - 1])
        return vin[k - 1] + f * (vin[k] - vin[k - 1])
    v_up, v_dn = at(ups[0]), at(downs[0])
    return {"offset_mv": 1000 * (v_up + v_dn) / 2, "hyst_mv": 1000 * (v_up - v_dn)}


def main(argv):
    if len(argv) != 2 or argv[1] not in ("linearity", "offset"):
        print("usage: measure.py linearity|offset", file=sys.stderr)
        return 2
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "linearity":
            figs = linearity(os.path.join(d, "lin.txt"))
        else:
            figs = offset(os.path.join(d, "offset.txt"))
    except MeasureError as e:
        print(f"measure.py {argv[1]}: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
