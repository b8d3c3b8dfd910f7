"""Bench measurements."""
import math
import re
import shutil

import numpy as np
import pytest

from gesteer import measure, spice, tech
from gesteer.measure import MeasureError

PS = 1e-12
PERIOD = 200 * PS
HBT_LIB = tech.pdk_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod.lib"
LIMITS = {"vce_max": 1.6, "vbe_max": 1.6, "vbc_max": 5.1}

# a few rows in the layout ngspice's wrdata writes
WRDATA = """\
 time            v(a)            v(Y_P)          i(vcc)         
 0.00000000e+00  0.00000000e+00  0.00000000e+00 -2.50000000e-03 
 1.00000000e-13  6.28318489e-04  6.22097514e-06 -2.50000000e-03 
 2.00000000e-13  1.25663673e-03  1.86013292e-05 -2.50000000e-03 
 4.00000000e-13  2.51327148e-03  5.55588098e-05 -2.50000000e-03 
"""

# print, meas and echo lines as ngspice writes them
PRINTS = """\
No. of Data Rows : 1
v(y_p) = 5.000000e-01
I(VCC) = -2.50000e-03
tp                  =  1.017394e-11 targ=  9.351689e-11 trig=  8.334295e-11
vmax                =  9.978751e-01 at=  2.628000e-10
vm = 1.5
v(y_p) = 5.000000e-01
"""


def sine(shift=0.0, amplitude=1.0, periods=4, step=PERIOD / 800):
    """A sine of PERIOD from t = 0 to a quarter period past PERIODS."""
    t = np.arange(0, (periods + 0.25) * PERIOD, step)
    return t, amplitude * np.sin(2 * np.pi * (t - shift) / PERIOD)


def trapezoid(t):
    """Ramps of a quarter period between flat tops, falling through 0 at a quarter period."""
    return np.clip(np.abs((t / PERIOD) % 1 - 0.5) * 8 - 2, -1, 1)


def write(tmp_path, text, name="case.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------ wrdata

def test_wrdata_rows(tmp_path):
    data = measure.read_wrdata(write(tmp_path, WRDATA), ["V(y_p)", "i(vcc)"])
    assert sorted(data) == ["V(y_p)", "i(vcc)", "time"]
    assert data["time"].tolist() == [0, 1e-13, 2e-13, 4e-13]
    assert data["V(y_p)"][3] == pytest.approx(5.55588098e-05)
    assert np.all(data["i(vcc)"] == -2.5e-3)


def _cut_last_number(text):
    return text.rstrip()[:-4]


@pytest.mark.parametrize("edit, says", [
    (lambda text: "", "empty file"),
    (lambda text: "\n  \n", "empty file"),
    (lambda text: text.split("\n", 1)[1], "no header"),
    (lambda text: text.replace("v(Y_P)", "v(y_n)"), "no v(y_p) in the header"),
    (lambda text: text.replace("i(vcc)", "time"), "names time twice"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "1 rows of data"),
    (lambda text: text.splitlines()[0] + "\n", "0 rows of data"),
    (lambda text: text.replace("6.22097514e-06 ", ""), ":3: 3 fields, the header has 4"),
    (lambda text: text.rstrip("\n").rsplit(" ", 2)[0] + "\n", ":5: 3 fields"),
    (_cut_last_number, ":5: last line is cut short"),
    (lambda text: text.replace("1.25663673e-03", "1.256x3673e-03"), "'1.256x3673e-03' is not"),
    (lambda text: text.replace("1.25663673e-03", "nan"), ":4: v(a): 'nan' is nan or inf"),
    (lambda text: text.replace("1.86013292e-05", "-inf"), "'-inf' is nan or inf"),
    (lambda text: text.replace("4.00000000e-13", "2.00000000e-13"), ":5: time 2e-13 does not"),
])
def test_wrdata_bad_file_fails(tmp_path, edit, says):
    path = write(tmp_path, edit(WRDATA))
    with pytest.raises(MeasureError, match=re.escape(says)):
        measure.read_wrdata(path, ["v(y_p)"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "none.txt", ["v(y_p)"])


def test_real_ngspice_output(tmp_path):
    deck = """* wrdata and print lines of ngspice
V1 a 0 DC 0 SIN(0 1 1G)
R1 a y_p 1k
C1 y_p 0 10f
Vcc vcc 0 2.5
Rc vcc 0 1k
.control
set wr_singlescale
set wr_vecnames
op
print i(vcc)
tran 1p 2n 0 1p
wrdata wave.txt v(a) v(y_p) i(vcc)
meas tran tp TRIG v(a) VAL=0.5 RISE=1 TARG v(y_p) VAL=0.5 RISE=1
meas tran vmax MAX v(y_p)
.endc
.end
"""
    output = spice.Runner(tmp_path).run("real", deck)
    print(f"ngspice wrote {(tmp_path / 'wave.txt').stat().st_size} bytes of wrdata")
    data = measure.read_wrdata(tmp_path / "wave.txt", ["v(a)", "v(y_p)", "i(vcc)"])
    prints = measure.read_prints(output, ["I(vcc)", "tp", "vmax"])
    assert len(data["time"]) > 2000 and data["time"][-1] == pytest.approx(2e-9)
    assert np.all(data["i(vcc)"] == pytest.approx(-2.5e-3))
    assert prints["I(vcc)"] == pytest.approx(-2.5e-3)
    assert prints["vmax"] == pytest.approx(data["v(y_p)"].max(), abs=1e-6)

    # meas interpolates the same samples as edge_delays
    rising = measure.edge_delays(data["time"], data["v(a)"], data["v(y_p)"], level=0.5)[0]
    assert rising[0] == 1
    assert rising[1] == pytest.approx(prints["tp"], abs=0.01 * PS)


# ------------------------------------------------------------------ prints

def test_prints_values():
    values = measure.read_prints(PRINTS, ["V(Y_P)", "i(vcc)", "tp", "vmax", "vm"])
    assert values == {"V(Y_P)": 0.5, "i(vcc)": -2.5e-3, "tp": 1.017394e-11,
                      "vmax": 9.978751e-01, "vm": 1.5}


@pytest.mark.parametrize("text, says", [
    ("", "prints no tp"),
    (PRINTS.replace("tp ", "tq "), "prints no tp"),
    (PRINTS + "tp = failed\n", "line 8: tp: 'failed' is not a number"),
    (PRINTS.replace("1.017394e-11", "1.01.7394e-11"), "'1.01.7394e-11' is not a number"),
    (PRINTS.replace("1.017394e-11", "nan"), "'nan' is nan or inf"),
    (PRINTS.replace("1.017394e-11", "inf"), "'inf' is nan or inf"),
    (PRINTS + "TP = 1.0e-11\n", "line 8: tp = 1e-11, but line 4 printed 1.01739e-11"),
])
def test_prints_bad_text_fails(text, says):
    with pytest.raises(MeasureError, match=re.escape(says)):
        measure.read_prints(text, ["tp"])


# ------------------------------------------------------------------ crossings and delays

def test_crossings_of_a_sine():
    t, v = sine(shift=10 * PS, periods=2)
    found = measure.crossings(t, v)
    assert [sense for _, sense in found] == [1, -1, 1, -1, 1]
    assert [time / PS for time, _ in found] == pytest.approx([10, 110, 210, 310, 410], abs=1e-6)
    assert measure.crossings(t, v, level=2.0) == []


def test_crossing_on_a_sample_counts_once():
    t = np.arange(7.0)
    assert measure.crossings(t, [-1, -1, 0, 1, 1, 0, 1]) == [(2.0, 1)]
    assert measure.crossings(t, [1, 0, 0, 0, -1, -1, -1]) == [(2.0, -1)]
    assert measure.crossings(t, [0, 1, 1, 1, 1, 1, 0]) == []
    assert measure.crossings(t, [1.5, 1.5, 0.5, 0.5, 0.5, 1.5, 2.5], level=1.0) == [
        (1.5, -1), (4.5, 1)]


def test_crossings_bad_input_fails():
    with pytest.raises(MeasureError, match="t has 3 samples, waveform 1 has 2"):
        measure.crossings([0, 1, 2], [0, 1])
    with pytest.raises(MeasureError, match="nan or inf at sample 1"):
        measure.crossings([0, 1, 2], [0, math.nan, 1])
    with pytest.raises(MeasureError, match="t does not increase at sample 2"):
        measure.crossings([0, 1, 1], [0, 1, 2])


@pytest.mark.parametrize("shape", ["sine", "ramp"])
def test_delay_of_a_shifted_wave(shape):
    if shape == "sine":
        t, vin = sine()
        _, vout = sine(shift=12.5 * PS)
    else:
        t = np.arange(0, 4 * PERIOD, 0.5 * PS)
        vin, vout = trapezoid(t), trapezoid(t - 12.5 * PS)
    delays = measure.edge_delays(t, vin, vout, after=1.1 * PERIOD)
    print(f"{shape}: {len(delays)} edges, delays {[round(d / PS, 6) for _, d in delays]} ps")
    assert [sense for sense, _ in delays] == [-1, 1] * 3
    assert [d / PS for _, d in delays] == pytest.approx([12.5] * 6, abs=1e-3)


def test_inverted_delay_pairs_opposite_edges():
    t, vin = sine()
    _, vout = sine(shift=12.5 * PS, amplitude=-1.0)
    delays = measure.edge_delays(t, vin, vout, invert=True)
    assert [sense for sense, _ in delays][:2] == [-1, 1]
    assert [d / PS for _, d in delays] == pytest.approx([12.5] * len(delays), abs=1e-3)
    with pytest.raises(MeasureError, match="the falling input crossing at 1e-10 s has no falling"):
        measure.edge_delays(t, vin, vout)


def test_delay_without_edges_fails():
    t, vin = sine()
    with pytest.raises(MeasureError, match="does not cross 0 at or after"):
        measure.edge_delays(t, vin, vin, after=t[-1])
    late = np.where(t < 2.5 * PERIOD, -1.0, 1.0)
    with pytest.raises(MeasureError, match="the falling input crossing at 1e-10 s has no falling"):
        measure.edge_delays(t, vin, late)


def test_delay_counts_edges_at_or_after_the_start():
    t = np.arange(7.0)
    vin = [-1, 1, 1, -1, -1, 1, 1]       # crossings at 0.5, 2.5, 4.5
    vout = [-1, -1, 1, 1, -1, -1, 1]     # one sample later
    assert measure.edge_delays(t, vin, vout) == [(1, 1.0), (-1, 1.0), (1, 1.0)]
    assert measure.edge_delays(t, vin, vout, after=2.5) == [(-1, 1.0), (1, 1.0)]
    assert measure.edge_delays(t, vin, vout, after=2.5 + 1e-9) == [(1, 1.0)]


# ------------------------------------------------------------------ full swing

def test_full_swing_bound():
    t, vin = sine()
    _, above = sine(shift=20 * PS, amplitude=0.81 * 0.3)
    _, below = sine(shift=20 * PS, amplitude=0.79 * 0.3)
    assert measure.full_swing(t, vin, above, 0.3, after=PERIOD)
    assert not measure.full_swing(t, vin, below, 0.3, after=PERIOD)
    assert not measure.full_swing(t, vin, above, 0.3, after=PERIOD, invert=True)
    assert measure.full_swing(t, vin, -above, 0.3, after=PERIOD, invert=True)


def test_full_swing_one_short_half_cycle():
    t, vin = sine()
    _, vout = sine(shift=20 * PS, amplitude=0.3)
    for low, high in ((2.2, 2.6), (2.6, 3.2)):
        short = np.where((t > low * PERIOD) & (t < high * PERIOD), 0.7 * vout, vout)
        assert not measure.full_swing(t, vin, short, 0.3, after=PERIOD)


def test_full_swing_missing_edge():
    t, vin = sine()
    _, vout = sine(shift=20 * PS, amplitude=0.3)
    stuck = np.where(t > 2.8 * PERIOD, vout[np.argmin(np.abs(t - 2.8 * PERIOD))], vout)
    assert not measure.full_swing(t, vin, stuck, 0.3, after=PERIOD)


def test_full_swing_bad_input_fails():
    t, vin = sine()
    with pytest.raises(MeasureError, match="t has"):
        measure.full_swing(t, vin, vin[:-1], 0.3, after=PERIOD)
    with pytest.raises(MeasureError, match="crosses 1 times after"):
        measure.full_swing(t, vin, vin, 0.3, after=3.6 * PERIOD)


# ------------------------------------------------------------------ ripple

def test_ripple_of_a_sine():
    t, v = sine(periods=3, step=PERIOD / 200)
    assert measure.ripple_pct(t, 1 + 0.05 * v, PERIOD, after=PERIOD) == pytest.approx(10, abs=1e-9)


def test_ripple_window_is_whole_periods_with_interpolated_ends():
    t = np.arange(0, 3.8 * PERIOD, PERIOD / 200)
    current = 1 + 0.1 * t / PERIOD
    after = 1.1234 * PERIOD
    # two whole periods fit: 1.1234..3.1234; the ramp rises by 0.2 over them
    mean = 1 + 0.1 * (after / PERIOD + 1)
    assert measure.ripple_pct(t, current, PERIOD, after) == pytest.approx(100 * 0.2 / mean)


def test_mean_current_over_whole_periods():
    # a ramp's mean over 1.1234..3.1234 periods is its value in the middle of the window
    t = np.arange(0, 3.8 * PERIOD, PERIOD / 200)
    current = 1 + 0.1 * t / PERIOD
    assert measure.mean_current(t, current, PERIOD, 1.1234 * PERIOD) == pytest.approx(1.21234)
    with pytest.raises(MeasureError, match="not positive"):
        measure.mean_current(t, -current, PERIOD, PERIOD)
    with pytest.raises(MeasureError, match="short of one period"):
        measure.mean_current(t, current, PERIOD, 3 * PERIOD)


def test_ripple_one_period_bound():
    t = np.linspace(0, 2 * PERIOD, 401)
    current = 1 + 0.01 * np.sin(2 * np.pi * t / PERIOD)
    assert measure.ripple_pct(t, current, PERIOD, after=PERIOD) == pytest.approx(2, abs=1e-9)
    with pytest.raises(MeasureError, match="short of one period"):
        measure.ripple_pct(t[:-1], current[:-1], PERIOD, after=PERIOD)


@pytest.mark.parametrize("steps, ok", [(200, True), (199, False)])
def test_ripple_step_bound(steps, ok):
    t = np.linspace(0, 2 * PERIOD, 2 * steps + 1)
    current = 1 + 0.01 * np.sin(2 * np.pi * t / PERIOD)
    if ok:
        assert measure.ripple_pct(t, current, PERIOD, after=PERIOD) == pytest.approx(2, abs=0.01)
    else:
        with pytest.raises(MeasureError, match="exceeds period/200"):
            measure.ripple_pct(t, current, PERIOD, after=PERIOD)


def test_ripple_step_counts_only_inside_the_window():
    # one period fits, 1..2 periods; a doubled step before it and one after it
    t = np.delete(np.linspace(0, 2.9 * PERIOD, 581), [100, 401])
    assert measure.ripple_pct(t, np.ones_like(t), PERIOD, after=PERIOD) == 0
    t = np.delete(np.linspace(0, 2.9 * PERIOD, 581), 300)
    with pytest.raises(MeasureError, match="a time step of 2e-12 s"):
        measure.ripple_pct(t, np.ones_like(t), PERIOD, after=PERIOD)


def test_ripple_bad_input_fails():
    t, v = sine(periods=3, step=PERIOD / 200)
    with pytest.raises(MeasureError, match="is not positive"):
        measure.ripple_pct(t, -1 - 0.05 * v, PERIOD, after=PERIOD)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.ripple_pct(t, 1 + v, PERIOD, after=-PERIOD)
    with pytest.raises(MeasureError, match="nan or inf"):
        measure.ripple_pct(t, np.where(t > PERIOD, math.nan, 1.0), PERIOD, after=PERIOD)


# ------------------------------------------------------------------ limits and ratios

def test_hbt_limits_of_the_kit():
    limits = measure.hbt_limits(HBT_LIB)
    print(f"{HBT_LIB.name} npn13G2: {limits}")
    assert limits == {"vce_max": 1.6, "vbe_max": 1.6, "vbc_max": 5.1}
    assert measure.hbt_limits(HBT_LIB, "npn13G2v") == {"vce_max": 2.2, "vbe_max": 1.6,
                                                       "vbc_max": 7.0}


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("+ vce_max = 1.6\n", "+ vce_max = 1.6x\n", 1), "'1.6x' is not a number"),
    (lambda t: t.replace("+ vbe_max = 1.6\n", "+ vbe_max =\n", 1), "vbe_max: '' is not a number"),
    (lambda t: t.replace("+ vbc_max = 5.1\n", "", 1), "gives no vbc_max"),
    (lambda t: t.replace("+ vbc_max = 5.1\n", "+ vbc_max = 0\n", 1), "vbc_max = 0 is not positive"),
    (lambda t: t.replace("+ vbc_max = 5.1\n", "+ vbc_max = 5.1 vbc_max = 5.2\n", 1), "given twice"),
    (lambda t: t.replace(".subckt npn13G2 ", ".subckt npn13G2x ", 1), "no .subckt npn13G2"),
    (lambda t: t.replace(".ends npn13G2\n", ".ends npn13G2l\n", 1), "ends with .ends npn13g2l"),
])
def test_hbt_limits_garbled_copy_fails(tmp_path, edit, says):
    text = HBT_LIB.read_text(encoding="latin-1")
    garbled = edit(text)
    assert garbled != text
    path = tmp_path / "sg13g2_hbt_mod.lib"
    path.write_text(garbled, encoding="latin-1")
    with pytest.raises(MeasureError, match=re.escape(says)):
        measure.hbt_limits(path)


def test_hbt_limits_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.hbt_limits(tmp_path / "nokit" / "sg13g2_hbt_mod.lib")
    copy = tmp_path / "only_npn13G2l.lib"
    shutil.copy(HBT_LIB, copy)
    text = copy.read_text(encoding="latin-1")
    start, end = text.index(".subckt npn13G2 "), text.index(".ends npn13G2\n")
    copy.write_text(text[:start] + text[end + len(".ends npn13G2\n"):], encoding="latin-1")
    with pytest.raises(MeasureError, match="no .subckt npn13G2$"):
        measure.hbt_limits(copy)


@pytest.mark.parametrize("vc, vb, ve, ratio, what", [
    # the worst quantity as vce, vbe and vbc, its worst sample first and last
    ([1.5, 1.2], [0.8, 0.8], [0.0, 0.0], 1.5 / 1.6, "vce"),
    ([1.2, 1.5], [0.8, 0.8], [0.0, 0.0], 1.5 / 1.6, "vce"),
    ([1.0, 1.0], [0.0, 0.8], [1.2, 0.0], 1.2 / 1.6, "vbe"),
    ([1.0, 1.0], [0.8, 0.0], [0.0, 1.2], 1.2 / 1.6, "vbe"),
    # just past each limit
    (1.61, 0.8, 0.0, 1.61 / 1.6, "vce"),
    (1.7, 0.0, 1.61, 1.61 / 1.6, "vbe"),
    # forward junctions do not count
    (0.1, 0.9, 0.0, 0.1 / 1.6, "vce"),
])
def test_hbt_ratio(vc, vb, ve, ratio, what):
    assert measure.hbt_ratio(vc, vb, ve, LIMITS) == (pytest.approx(ratio), what)


# Vbc = Vce + Veb, so with the kit's limits (5.1 > 1.6 + 1.6) the vbc term never leads.
# A device with vbc_max = 1.0 lets it.
@pytest.mark.parametrize("vc, vb, ve, ratio, what", [
    ([1.2, 0.2], [0.0, 0.0], [0.6, 0.0], 1.2, "vbc"),
    ([0.2, 1.2], [0.0, 0.0], [0.0, 0.6], 1.2, "vbc"),
    (1.01, 0.0, 0.5, 1.01, "vbc"),
    (0.99, 0.0, 0.5, 0.99, "vbc"),
])
def test_hbt_ratio_vbc(vc, vb, ve, ratio, what):
    limits = dict(LIMITS, vbc_max=1.0)
    assert measure.hbt_ratio(vc, vb, ve, limits) == (pytest.approx(ratio), what)


def test_hbt_ratio_bad_input_fails():
    with pytest.raises(MeasureError, match="differ in length"):
        measure.hbt_ratio([1, 2], [1, 2, 3], 0, LIMITS)
    with pytest.raises(MeasureError, match="limit vbc_max"):
        measure.hbt_ratio(1, 1, 0, {"vce_max": 1.6, "vbe_max": 1.6})


@pytest.mark.parametrize("vd, vg, vs, ratio", [
    ([1.0, 0.2], [0.9, 1.2], [0.0, 0.0], 1.2 / 1.65),     # Vgs, worst sample last
    ([0.0, 0.0], [0.5, 1.3], [0.0, 0.9], 1.3 / 1.65),     # Vgd, worst sample last
    ([1.6, 0.0], [0.8, 0.8], [0.0, 0.0], 1.6 / 1.65),     # Vds, worst sample first
    (0.0, 1.66, 0.5, 1.66 / 1.65),                        # just past
    (0.0, 1.64, 0.5, 1.64 / 1.65),                        # just inside
    (0.0, -1.7, 0.0, 1.7 / 1.65),                         # magnitudes
])
def test_mos_ratio(vd, vg, vs, ratio):
    assert measure.mos_ratio(vd, vg, vs) == pytest.approx(ratio)


def test_worst_device():
    assert measure.worst({"XQT": (0.9, "vce"), "XQL": (0.5, "vbc")}) == ("XQT", 0.9, "vce")
    assert measure.worst({"XQL": (0.5, "vbc"), "XQT": (0.9, "vce")}) == ("XQT", 0.9, "vce")
    with pytest.raises(MeasureError, match="no devices"):
        measure.worst({})
    with pytest.raises(MeasureError, match="XQT has"):
        measure.worst({"XQT": (math.nan, "vce")})


# ------------------------------------------------------------------ bisection

def counted(rule):
    calls = []

    def passes(rate):
        calls.append(rate)
        return rule(rate)
    return passes, calls


def test_bisect_mixed():
    passes, calls = counted(lambda rate: rate <= 4.2)
    best, probes = measure.bisect_max(passes, 1.0, 9.0)
    assert probes == [(5.0, False), (3.0, True), (4.0, True), (4.5, False), (4.25, False),
                      (4.125, True)]
    assert best == 4.125
    assert calls == [probe for probe, _ in probes]


@pytest.mark.parametrize("steps", [2, 6, 8])
def test_bisect_calls_exactly_steps(steps):
    passes, calls = counted(lambda rate: rate <= 4.2)
    best, probes = measure.bisect_max(passes, 1.0, 9.0, steps=steps)
    assert len(calls) == len(probes) == steps
    assert best <= 4.2 < min(probe for probe, ok in probes if not ok)


@pytest.mark.parametrize("rule, says", [
    (lambda rate: True, "every probe passed, the answer lies above the bracket 1..9"),
    (lambda rate: False, "every probe failed, the answer lies below the bracket 1..9"),
])
def test_bisect_undecided_fails(rule, says):
    passes, calls = counted(rule)
    with pytest.raises(MeasureError, match=re.escape(says)):
        measure.bisect_max(passes, 1.0, 9.0)
    assert len(calls) == 6


def test_bisect_bad_input_fails():
    with pytest.raises(MeasureError, match="not True or False"):
        measure.bisect_max(lambda rate: None, 1.0, 9.0)
    with pytest.raises(MeasureError, match="not increasing"):
        measure.bisect_max(lambda rate: True, 9.0, 1.0)
