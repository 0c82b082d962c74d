import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import gp  # noqa: E402
import netlist  # noqa: E402
import run  # noqa: E402
import sweep  # noqa: E402

OTA = """.subckt ota VDD VSS INP INN OUTP OUTN TAIL CMC VBN VBP VNS VPS
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W'
XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=96 nf=24
XM2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=96 nf=24
XMP1 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=144 nf=12
XMP2 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=144 nf=12
XMPC1 OUTN PGATEN FOLDN FOLDN sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=10
XMPC2 OUTP PGATEP FOLDP FOLDP sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=10
XMNC1 OUTN NGATEN SINKN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=32 nf=8
XMNC2 OUTP NGATEP SINKP VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=32 nf=8
XMN1 SINKN CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
XMN2 SINKP CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
.ends
"""

BIAS = """.subckt bias VDD VSS
XR2 VSS VNS VSS sky130_fd_pr__res_high_po_0p35 L=26 mult=1 m=1
XR3 VPS VDD VSS sky130_fd_pr__res_high_po_0p35 L=24.5 mult=1 m=1
XR3B PCAS VPS VSS sky130_fd_pr__res_high_po_0p35 L=11.5 mult=1 m=1
.ends
"""


def line_of(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def test_ota_copy_sizes_by_parameter_and_cuts_the_cascode_gates():
    text = netlist.parametrize(OTA)
    assert "W={(12*f_src)} nf={f_src}" in line_of(text, "XMP1")
    assert "ad={int((n_tail+1)/2) * (4*n_tail)/n_tail * 0.29}" in line_of(text, "XMT")
    assert "nrd={0.29 / (4*n_tail)}" in line_of(text, "XMT")
    assert line_of(text, "XMPC1").split()[2] == "PGATEN_CUT"
    assert line_of(text, "XMNC2").split()[2] == "NGATEP_CUT"
    assert line_of(text, "XMN1").split()[2] == "CMC"
    loads = [line for line in text.splitlines() if line.startswith("CLAYOUT")]
    assert "CLAYOUTN0 FOLDN VSS 142f" in loads and "CLAYOUTP0 FOLDP VSS 142f" in loads
    assert "CLAYOUTN14 FOLDN INP 10f" in loads and "CLAYOUTP14 FOLDP INN 10f" in loads
    assert text.splitlines()[-1] == ".ends"


def test_ota_copy_refuses_a_changed_netlist():
    with pytest.raises(ValueError, match="XMN2"):
        netlist.parametrize(OTA.replace("XMN2 ", "XMN4 "))
    with pytest.raises(ValueError, match="L=2"):
        netlist.parametrize(OTA.replace("L=2 W=144", "L=1 W=144", 1))
    with pytest.raises(ValueError, match="PGATEN"):
        netlist.parametrize(OTA.replace("OUTN PGATEN FOLDN", "OUTN VBP FOLDN"))


def test_bias_copy_moves_the_fold_tap_and_keeps_the_pair():
    text = netlist.parametrize_bias(BIAS)
    assert "L={l_fold}" in line_of(text, "XR3")
    assert "L={36-l_fold}" in line_of(text, "XR3B")
    assert "L={l_sink}" in line_of(text, "XR2")
    assert netlist.drawn_lengths(BIAS) == {"l_fold": 24.5, "l_sink": 26.0, "fold_pair": 36.0}
    with pytest.raises(ValueError, match="XR2"):
        netlist.parametrize_bias(BIAS.replace("XR3B", "XR2"))


def test_sources_carry_half_the_tail_and_the_sink():
    counts = netlist.derived({"n_tail": 4, "n_sink": 1})
    assert counts["n_src"] == 3 and counts["f_src"] == 12
    assert netlist.derived({"n_tail": 10, "n_sink": 3})["f_src"] == 32


def test_draw_is_seeded_on_the_grid_and_inside_the_split_limit():
    first, again = sweep.draw(60), sweep.draw(60)
    assert first == again
    for sizes in first:
        assert sweep.split_of(sizes) <= sweep.MAX_SPLIT
        for name, (low, high) in sweep.RANGES.items():
            assert low <= sizes[name] <= high
            assert sizes[name] / sweep.STEPS[name] == pytest.approx(round(sizes[name] / sweep.STEPS[name]))
    assert sweep.snap("l_fold", 24.3) == 24.5 and sweep.snap("n_tail", 5.2) == 6 and sweep.snap("f_pc", 40) == 24


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def expected_margin(gain, first, second):
    """Crossover and phase margin of a two-pole loop, in closed form."""
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    a = 1 / (first * second) ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def write_loops(path, loops, frequency):
    """A wrdata file of an ac run whose series and shunt readouts combine to the given loop gains: with the
    voltage ratio equal to the current ratio x, Middlebrook's combination gives (x - 1) / 2."""
    columns = [frequency]
    names = []
    for (voltage, current), loop in loops.items():
        ratio = 2 * loop + 1
        for name, value in ((voltage, ratio), (current, -ratio / (ratio + 1))):
            names += [name, name]
            columns += [value.real, value.imag]
    rows = np.column_stack(columns)
    lines = [" ".join(["frequency"] + names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


POLES = {"ph2": (3000, 2e3, 4e6), "ph1": (3000, 2e3, 1.5e6), "pboost_tt": (500, 1e4, 1.2e7), "nboost_tt": (500, 1e4, 3e7)}


def test_loop_figures_combine_each_break_into_its_own_margin(tmp_path):
    frequency = np.logspace(1, 9, 321)
    path = tmp_path / "loops.txt"
    write_loops(path, {sweep.TT_LOOPS[name]: two_pole(frequency, *poles) for name, poles in POLES.items()}, frequency)
    figures = sweep.loop_figures("tt", path)
    crossover, margin = expected_margin(*POLES["ph2"])
    assert figures["ugb_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["pm2_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["pm1_deg"] == pytest.approx(expected_margin(*POLES["ph1"])[1], abs=0.3)
    assert figures["pm_pboost_tt_deg"] == pytest.approx(expected_margin(*POLES["pboost_tt"])[1], abs=0.3)
    assert figures["pm_nboost_tt_deg"] == pytest.approx(expected_margin(*POLES["nboost_tt"])[1], abs=0.3)
    assert figures["pm2_deg"] > figures["pm1_deg"] + 10


def test_loop_figures_refuse_a_positive_loop_a_missing_file_and_a_garbled_one(tmp_path):
    frequency = np.logspace(1, 9, 321)
    path = tmp_path / "loops.txt"
    loops = {sweep.TT_LOOPS[name]: two_pole(frequency, *poles) for name, poles in POLES.items()}
    loops[sweep.TT_LOOPS["ph1"]] = -loops[sweep.TT_LOOPS["ph1"]]
    write_loops(path, loops, frequency)
    assert sweep.loop_figures("tt", path) is None
    assert sweep.loop_figures("tt", tmp_path / "absent.txt") is None
    write_loops(path, {sweep.TT_LOOPS[name]: two_pole(frequency, *poles) for name, poles in POLES.items()}, frequency)
    path.write_text(path.read_text().replace("e+0", "x+0", 1))
    assert sweep.loop_figures("tt", path) is None


def test_parse_keeps_a_missing_figure_missing():
    text = "noise\nsample 3 gain_db=80.5 noise_ff=$noise_ff\nsample 4 gain_db=70 noise_ff=0.3\n"
    rows = sweep.parse(text, range(3, 6))
    assert rows[0] == {"gain_db": 80.5, "noise_ff": None}
    assert rows[1] == {"gain_db": 70.0, "noise_ff": 0.3}
    assert rows[2] is None


def row(**changes):
    values = {"gain_db": 60.0, "gain_fs_db": 66.0, "margin_src_v": -0.01, "margin_sink_v": 0.05,
              "pm_pboost_tt_deg": 64.0, "pm_pboost_hot_deg": 66.0, "pm_nboost_tt_deg": 77.0, "pm_nboost_hot_deg": 75.0,
              "noise_ff": 0.3, "power_w": 1e-4, "ugb_hz": 2e6, "pm2_deg": 80.0, "pm1_deg": 70.0, "noise_v": 4e-4}
    values.update(changes)
    return values


def test_figures_take_gains_in_volts_shift_the_margins_and_keep_the_lower_booster():
    values = run.figures_of(row())
    assert values["gain"] == pytest.approx(1000)
    assert values["gain_fs"] == pytest.approx(1995.26, rel=1e-5)
    assert values["margin_src"] == pytest.approx(0.19)
    assert values["margin_sink"] == pytest.approx(0.25)
    assert values["pm_pboost"] == 64.0 and values["pm_nboost"] == 75.0
    swapped = run.figures_of(row(pm_pboost_tt_deg=66.0, pm_pboost_hot_deg=64.0, pm_nboost_tt_deg=75.0,
                                 pm_nboost_hot_deg=77.0))
    assert swapped["pm_pboost"] == 64.0 and swapped["pm_nboost"] == 75.0
    assert run.shown("margin_src", values["margin_src"]) == "-10.0 mV"


def test_bounds_are_met_and_missed_on_the_right_side():
    good = run.figures_of(row(gain_db=75.0, margin_src_v=0.04))
    assert run.misses_of(good) == []
    missed = run.misses_of(run.figures_of(row(gain_db=75.0, margin_src_v=0.02, power_w=4e-4)))
    assert len(missed) == 2
    assert missed[0].startswith("OTA power") and "20.0 mV against >= 30.0 mV" in missed[1]


def test_best_swept_sample_is_the_quietest_that_meets_every_bound():
    sizes = [{"name": "loud"}, {"name": "quiet"}, {"name": "quietest, margin short"}, {"name": "broken"}]
    rows = [row(gain_db=75.0, margin_src_v=0.04, noise_ff=0.31), row(gain_db=75.0, margin_src_v=0.04, noise_ff=0.27),
            row(gain_db=75.0, margin_src_v=0.02, noise_ff=0.2), None]
    full = [dict(entry, **{name: 0.0 for name in sweep.FIGURES if name not in entry}) if entry else None for entry in rows]
    for order in (slice(None), slice(None, None, -1)):
        best = run.best_swept(sizes[order], full[order])
        assert best[0]["name"] == "quiet"
        assert best[1]["noise_ff"] == pytest.approx(0.27)
    assert run.best_swept(sizes[2:], full[2:]) is None


def test_neighbours_lie_on_the_steps_either_side():
    assert run.whole("l_fold", 24.3) == [24.0, 24.5]
    assert run.whole("n_tail", 5.1) == [4, 6]
    assert run.whole("n_sink", 1.0) == [1]
    assert run.whole("f_pc", 5.0) == [6]


def test_centring_takes_the_largest_smallest_slack_in_each_bound_scale():
    # gain = x >= 2 and power = x <= 50 on a flat noise: equal scales put x at the geometric middle, 10
    models = {"noise": (1.0, np.array([0.0])), "gain": (1.0, np.array([1.0])), "power": (1.0, np.array([1.0]))}
    bounds = [("gain", ">=", 2.0), ("power", "<=", 50.0)]
    x, slack = gp.centre(models, "noise", 1.01, bounds, [1.0, 1.0], [(1, 100)])
    assert x[0] == pytest.approx(10.0, rel=1e-6) and slack == pytest.approx(math.log(5), rel=1e-6)
    x, slack = gp.centre(models, "noise", 1.01, bounds, [1.0, 2.0], [(1, 100)])
    assert x[0] == pytest.approx(2 * 25 ** (1 / 3), rel=1e-6)
    x, slack = gp.centre(models, "noise", 1.01, bounds, [2.0, 1.0], [(1, 100)])
    assert x[0] == pytest.approx(50 / 25 ** (1 / 3), rel=1e-6)


def test_centring_keeps_the_objective_limit_and_the_fixed_bounds():
    models = {"noise": (1.0, np.array([-1.0])), "gain": (1.0, np.array([1.0])), "power": (1.0, np.array([1.0]))}
    bounds = [("gain", ">=", 2.0), ("power", "<=", 50.0)]
    x, _ = gp.centre(models, "noise", 1 / 20, bounds, [1.0, 1.0], [(1, 100)])
    assert x[0] == pytest.approx(20.0, rel=1e-6)
    x, _ = gp.centre(models, "noise", 1.0, bounds, [1.0, 1.0], [(1, 100)], fixed=[("power", "<=", 5.0)])
    assert x[0] == pytest.approx(5.0, rel=1e-6)
    x, slack = gp.centre(models, "noise", 1 / 60, bounds, [1.0, 1.0], [(1, 100)])
    assert x[0] == pytest.approx(60.0, rel=1e-6) and slack == pytest.approx(math.log(50 / 60), rel=1e-6)
    with pytest.raises(gp.Infeasible):
        gp.centre(models, "noise", 1 / 200, bounds, [1.0, 1.0], [(1, 100)])


def test_points_past_an_end_lie_on_the_step_outside_the_range():
    assert run.beyond("f_in", "high", 64) == [80, 96]
    assert run.beyond("f_pc", "low", 6) == [5, 4]
    assert run.beyond("l_fold", "high", 30.0) == [37.5, 45.0]
    assert run.beyond("n_tail", "low", 2) == []
    assert run.beyond("l_fold", "high", 30.0, limit=35.0) == [35.0]
    assert run.beyond("f_pc", "low", 6, limit=5) == [5]


def test_scan_widens_only_for_a_quieter_point_that_meets_every_bound():
    kept = run.figures_of(row(gain_db=75.0, margin_src_v=0.04, noise_ff=0.30))
    quieter = run.figures_of(row(gain_db=75.0, margin_src_v=0.04, noise_ff=0.28))
    slightly = run.figures_of(row(gain_db=75.0, margin_src_v=0.04, noise_ff=0.299))
    short = run.figures_of(row(gain_db=75.0, margin_src_v=0.01, noise_ff=0.2))
    louder = run.figures_of(row(gain_db=75.0, margin_src_v=0.04, noise_ff=0.32))
    assert "must be widened" in run.scan_verdict("f_in", kept, [({}, louder), ({}, quieter)], 0.03)
    assert "must be widened" in run.scan_verdict("f_in", kept, [({}, quieter), ({}, louder)], 0.03)
    assert "does not limit" in run.scan_verdict("f_in", kept, [({}, short), ({}, slightly), ({}, louder)], 0.03)
    assert "does not limit" in run.scan_verdict("f_in", kept, [], 0.03)
