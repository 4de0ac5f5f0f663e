"""Tests of the project's own measurements (benches/measure.py, benches/flatness.py):
signals with known answers, worst-case picks in both orders, and inputs that must fail."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flatness  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(path, names, rows):
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{v:.9e}" for v in r) + "\n")


# ---- INL and DNL ----

def ideal(lsb=15.625e-6, offset=0.0):
    return [offset + k * lsb for k in range(64)]


def test_inl_dnl_ideal_is_zero():
    inl, dnl, lsb = measure.inl_dnl(ideal())
    assert max(map(abs, inl)) < 1e-9 and max(map(abs, dnl)) < 1e-9
    assert lsb == pytest.approx(15.625e-6)


def test_inl_dnl_known_bump():
    lv = ideal()
    lv[31] += 0.3 * 15.625e-6          # one code 0.3 LSB high
    inl, dnl, _ = measure.inl_dnl(lv)
    assert inl[31] == pytest.approx(0.3, abs=1e-9)
    assert dnl[30] == pytest.approx(0.3, abs=1e-9)     # step 30 -> 31
    assert dnl[31] == pytest.approx(-0.3, abs=1e-9)    # step 31 -> 32
    assert measure.worst(inl) == pytest.approx(0.3, abs=1e-9)


def test_inl_is_end_point_not_gain():
    # a gain error of 2x leaves the end-point INL at zero; a bow of 0.4 LSB does not
    inl, _, lsb = measure.inl_dnl([2 * v for v in ideal()])
    assert max(map(abs, inl)) < 1e-9 and lsb == pytest.approx(31.25e-6)
    bow = [v + 0.4 * 15.625e-6 * (1 - ((k - 31.5) / 31.5) ** 2) for k, v in enumerate(ideal())]
    inl, _, _ = measure.inl_dnl(bow)
    assert max(inl) == pytest.approx(0.4 * (1 - (0.5 / 31.5) ** 2), rel=0.05)


def test_inl_falling_transfer_same_figures():
    lv = ideal()
    lv[10] -= 0.2 * 15.625e-6
    up = measure.inl_dnl(lv)
    down = measure.inl_dnl([-v for v in lv])
    assert measure.worst(up[0]) == pytest.approx(measure.worst(down[0]))


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.2, -0.4, 0.1]) == -0.4
    assert measure.worst([0.1, -0.4, 0.2]) == -0.4
    assert measure.worst([-0.1, 0.45, -0.44]) == 0.45
    assert measure.worst([-0.44, 0.45, -0.1]) == 0.45


def test_inl_wrong_count_fails():
    with pytest.raises(MeasureError):
        measure.inl_dnl(ideal()[:63])
    with pytest.raises(MeasureError):
        measure.inl_dnl([1e-6] * 64)


# ---- time averages ----

def test_mean_over_uneven_grid():
    t = [0, 1e-7, 5e-7, 6e-7, 2e-6, 3e-6]
    y = [2 * x for x in t]             # a ramp: mean over [a, b] is a + b
    assert measure.mean_over(t, y, 5e-7, 2.5e-6) == pytest.approx(3e-6)
    with pytest.raises(MeasureError):
        measure.mean_over(t, y, 1e-6, 4e-6)


def make_lin_table(path, levels, tail_open=False, drop=None):
    """A linearity record: each code a 25 us slot, its read window 3 us with odd codes still
    settling in its first half: averaged over the last 1 us it reads the level; averaged
    over the whole window it would show a DNL of about 0.1 LSB at every step."""
    rows, t = [], 0.0
    for k, lv in enumerate(levels):
        if drop is not None and k == drop:
            continue
        early = lv * (0.9 if k % 2 else 1.0)      # odd codes still settling early on
        for tt, i, w in ((0.5e-6, 0.0, 0), (20e-6, lv * 0.5, 0), (22e-6, early, 0),
                         (22.001e-6, early, 1.8), (23.5e-6, lv, 1.8), (24.999e-6, lv, 1.8),
                         (25e-6, lv, 0)):
            rows.append((t + tt, i, w))
        t += 25e-6
    if tail_open:
        rows.append((t + 1e-6, 0.0, 1.8))
    write_table(path, ["time", "i(vread)", "v(busy)"], rows)


def test_linearity_file_known_answer(tmp_path):
    lv = ideal()
    lv[40] += 0.25 * 15.625e-6
    lv[41] -= 0.1 * 15.625e-6
    p = tmp_path / "lin.txt"
    make_lin_table(p, lv)
    f = measure.linearity(str(p))
    assert f["inl_lsb"] == pytest.approx(0.25, abs=1e-3)
    assert f["dnl_lsb"] == pytest.approx(0.35, abs=1e-3)
    assert f["lsb_ua"] == pytest.approx(15.625, rel=1e-4)
    assert f["dnl1_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_linearity_code1_step_sign(tmp_path):
    lv = ideal()
    lv[1] -= 0.4 * 15.625e-6                 # code 1 short of charge: a negative first step
    p = tmp_path / "lin.txt"
    make_lin_table(p, lv)
    f = measure.linearity(str(p))
    assert f["dnl1_lsb"] == pytest.approx(-0.4, abs=2e-3)


def test_linearity_ignores_power_up_glitch(tmp_path):
    p = tmp_path / "lin.txt"
    make_lin_table(p, ideal())
    lines = p.read_text().splitlines()
    glitch = ["0 0 1.8", "2e-9 0 1.8", "3e-9 0 0"]
    p.write_text("\n".join([lines[0]] + glitch + [l for l in lines[1:]]) + "\n")
    assert measure.linearity(str(p))["inl_lsb"] < 1e-6


def test_linearity_missing_window_fails(tmp_path):
    p = tmp_path / "lin.txt"
    make_lin_table(p, ideal(), drop=17)
    with pytest.raises(MeasureError):
        measure.linearity(str(p))


def test_linearity_open_last_window_is_not_counted(tmp_path):
    p = tmp_path / "lin.txt"
    make_lin_table(p, ideal(), tail_open=True)
    assert measure.linearity(str(p))["inl_lsb"] < 1e-6


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.linearity(str(tmp_path / "none.txt"))
    p = tmp_path / "lin.txt"
    p.write_text("time i(vread) v(busy)\n0 1e-6 0\n1e-6 x 0\n")
    with pytest.raises(MeasureError):
        measure.linearity(str(p))
    p.write_text("time i(vread) v(busy)\n0 1e-6\n")
    with pytest.raises(MeasureError):
        measure.linearity(str(p))
    p.write_text("time i(vread)\n0 1e-6\n1e-6 1e-6\n")
    with pytest.raises(MeasureError):
        measure.linearity(str(p))
    p.write_text("")
    with pytest.raises(MeasureError):
        measure.linearity(str(p))


def test_linearity_script_exit_codes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "linearity"]) == 1        # no lin.txt
    make_lin_table(tmp_path / "lin.txt", ideal())
    assert measure.main(["measure.py", "linearity"]) == 0
    assert measure.main(["measure.py", "nothing"]) == 2


# ---- flatness and the trim search ----

def ramp_phase(k_per_s, t0=30e-6, v0=3.0):
    t = [t0 + i * 1e-6 for i in range(0, 231)]
    return t, [v0 + k_per_s * (x - t0) for x in t]


def test_flatness_known_ramp_both_signs():
    t, ve = ramp_phase(1000.0)               # +1 mV/us from 3.0 V
    # Ve(10 us) = 3.01 V, Ve(200 us) = 3.2 V: +0.19/3.01
    assert measure.flatness(t, ve, t0=30e-6) == pytest.approx(100 * 0.19 / 3.01, rel=1e-6)
    t, ve = ramp_phase(-1000.0)
    assert measure.flatness(t, ve, t0=30e-6) == pytest.approx(-100 * 0.19 / 2.99, rel=1e-6)


def test_flatness_reads_from_phase_start():
    t, ve = ramp_phase(1000.0)
    # a phase start read 10 us late would shift both ends: the answer must change
    assert measure.flatness(t, ve, t0=40e-6) != pytest.approx(measure.flatness(t, ve, t0=30e-6))


def test_flatness_picks_largest_excursion_either_order():
    t = [i * 1e-6 for i in range(0, 221)]
    bump_up = [3.0 + (0.06 if 50e-6 < x < 60e-6 else 0) - (0.03 if 150e-6 < x < 160e-6 else 0) for x in t]
    bump_dn = [3.0 - (0.06 if 150e-6 < x < 160e-6 else 0) + (0.03 if 50e-6 < x < 60e-6 else 0) for x in t]
    assert measure.flatness(t, bump_up) == pytest.approx(2.0)
    assert measure.flatness(t, bump_dn) == pytest.approx(-2.0)


def test_flatness_short_record_fails():
    t, ve = ramp_phase(0.0)
    with pytest.raises(MeasureError):
        measure.flatness(t[:100], ve[:100], t0=30e-6)


@pytest.mark.parametrize("best", [0, 3, 7, 8, 12, 15])
def test_trim_search_finds_sign_change(best):
    calls = []

    def run(d):
        calls.append(d)
        slope = (best + 0.4) - d                       # rising below best + 0.4
        return slope, slope
    d, dev, runs = flatness.search(run)
    assert d == best and runs <= 6 and len(set(calls)) == len(calls)


@pytest.mark.parametrize("best", range(16))
@pytest.mark.parametrize("shape", ["linear", "sign", "cubic", "steep"])
def test_trim_search_budget_for_any_slope(best, shape):
    z = best + 0.3

    def run(d):
        x = z - d
        slope = {"linear": x, "sign": 1.0 if x > 0 else -1.0, "cubic": x ** 3,
                 "steep": x * (1 + 5 * abs(x))}[shape]
        return abs(x), slope
    d, dev, runs = flatness.search(run)
    assert d == best and runs <= 6


def test_trim_search_near_start_is_short():
    def line(z):
        return lambda d: (abs(z - d), z - d)
    assert flatness.search(line(10.3))[2] == 2
    assert flatness.search(line(9.6))[2] == 2
    assert flatness.search(line(12.3))[2] <= 4


def test_trim_guess_crosses_zero_between_slopes():
    seen = {9: (0.0, 1.0), 11: (0.0, -3.0)}
    assert flatness.guess(9, 11, seen) == pytest.approx(9.5)
    assert flatness.guess(9, 16, {9: (0.0, 2.0)}) == 10
    assert flatness.guess(-1, 9, {9: (0.0, -2.0)}) == 8
    assert flatness.guess(9, 11, {9: (0.0, 1.0), 11: (0.0, 1.0)}) is None


def test_trim_search_prefers_smaller_deviation():
    # sign change between 5 and 6; 6 is the flatter one
    def run(d):
        return {5: (2.0, 1.0), 6: (-0.5, -1.0)}.get(d, (10.0 * (5.5 - d), 5.5 - d))
    assert flatness.search(run)[0] == 6

    def run2(d):
        return {5: (0.5, 1.0), 6: (-2.0, -1.0)}.get(d, (10.0 * (5.5 - d), 5.5 - d))
    assert flatness.search(run2)[0] == 5


def test_trim_search_failed_run_fails():
    def run(d):
        raise MeasureError("ngspice failed")
    with pytest.raises(MeasureError):
        flatness.search(run)


def test_phase_start_and_evaluate(tmp_path):
    t = [i * 1e-6 for i in range(0, 236)]
    snk = [1.8 if x < 29.5e-6 else 0.0 for x in t]
    e1 = [0.05] * len(t)
    e2 = [0.05 + 2.8 + (0.002e6 * (x - 29e-6) if x > 29e-6 else 0) for x in t]
    p = tmp_path / "flat.txt"
    write_table(p, ["time", "v(e1)", "v(e2)", "v(xdut.snk_e2)"], zip(t, e1, e2, snk))
    dev, slope = flatness.evaluate(str(p))
    assert slope > 0 and dev > 0
    # Ve(10 us after 30 us) = 2.8 + 0.022, at 230 us: 2.8 + 0.402
    assert dev == pytest.approx(100 * 0.38 / 2.822, rel=1e-3)
    write_table(p, ["time", "v(e1)", "v(e2)", "v(xdut.snk_e2)"], zip(t, e1, e2, [1.8] * len(t)))
    with pytest.raises(MeasureError):
        flatness.evaluate(str(p))


def test_phase_start_skips_power_up_glitch():
    t = [0, 1e-9, 2e-9, 3e-9] + [i * 1e-6 for i in range(1, 236)]
    snk = [0.0, 0.0, 1.8, 1.8] + [1.8 if x < 29.5e-6 else 0.0 for x in t[4:]]
    assert flatness.phase_start(t, snk) == pytest.approx(29e-6 + 1e-6)


# ---- offset ----

def triangle_record(path, up_mv, dn_mv, flips=1, start_glitch=False):
    rows = []
    if start_glitch:                         # OUT settling while EN rises, before the ramp
        rows += [(-3e-6, -0.03, 0.0), (-2.9e-6, -0.03, 1.5), (-2.8e-6, -0.03, 0.1)]
    for i in range(0, 4001):
        t = i * 1e-8
        rising = t <= 20e-6
        v = -0.03 + 0.06 * (t / 20e-6) if rising else 0.03 - 0.06 * ((t - 20e-6) / 20e-6)
        if rising:
            out = 1.8 if v > up_mv / 1000 else 0.0
        else:
            out = 1.8 if v > dn_mv / 1000 else 0.0
        rows.append((t, v, out))
    if flips > 1:
        rows.append((40.01e-6, 0.03, 1.8))
        rows.append((40.02e-6, 0.03, 0.0))
    write_table(path, ["time", "v(vin)", "v(out)"], rows)


def test_offset_known_trips_both_signs(tmp_path):
    p = tmp_path / "offset.txt"
    triangle_record(p, 5.0, 3.0)
    f = measure.offset(str(p))
    assert f["offset_mv"] == pytest.approx(4.0, abs=0.05)
    assert f["hyst_mv"] == pytest.approx(2.0, abs=0.05)
    triangle_record(p, -3.0, -5.0)
    f = measure.offset(str(p))
    assert f["offset_mv"] == pytest.approx(-4.0, abs=0.05)
    assert f["hyst_mv"] == pytest.approx(2.0, abs=0.05)


def test_offset_ignores_settling_before_the_ramp(tmp_path):
    p = tmp_path / "offset.txt"
    triangle_record(p, 5.0, 3.0, start_glitch=True)
    assert measure.offset(str(p))["offset_mv"] == pytest.approx(4.0, abs=0.05)


def test_offset_extra_trip_or_no_switching_fails(tmp_path):
    p = tmp_path / "offset.txt"
    triangle_record(p, 5.0, 3.0, flips=2)
    with pytest.raises(MeasureError):
        measure.offset(str(p))
    triangle_record(p, 50.0, 40.0)           # beyond the ramp: never trips
    with pytest.raises(MeasureError):
        measure.offset(str(p))
