import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 5e-6
STEP = 1e-9


def pulse(time, start, stop, edge=2e-9):
    return np.clip(np.minimum((time - start) / edge, (stop - time) / edge), 0, 1)


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


def converting(dc=200e-15, vex=0.8, cf=0.5e-12, error=0.015, tau=0.1e-6, shift=0.5e-3, valid_from=10e-6):
    """An ideal conversion with known figures: five normal periods, then a ph2 of 10 us."""
    time = np.arange(0, 37.4e-6, STEP)
    ph2 = sum(pulse(time, k * PERIOD + 2.3e-6, k * PERIOD + 4.9e-6) for k in range(5)) + pulse(time, 27.3e-6, 37.3e-6)
    ph1e = sum(pulse(time, k * PERIOD, k * PERIOD + 2.15e-6) for k in range(6))
    final = 2 * dc * vex / cf * (1 + error)
    vdiff = np.zeros_like(time)
    for start in [k * PERIOD + 2.3e-6 for k in range(6)]:
        inside = time >= start
        vdiff[inside] = final * (1 - np.exp(-(time[inside] - start) / tau))
    held = sum(pulse(time, k * PERIOD + 2.3e-6, k * PERIOD + 5e-6) for k in range(5))
    common = 0.9 + shift * held
    return {
        "time": time,
        "v(vdd)": np.full_like(time, 1.8),
        "v(vexs)": np.full_like(time, vex),
        "v(vcms)": np.full_like(time, 0.9),
        "v(ph1e)": 1.8 * ph1e,
        "v(ph2)": 1.8 * ph2,
        "v(outp)": 0.9 + vdiff / 2,
        "v(outn)": 0.9 - vdiff / 2,
        "v(xfe.inp)": common,
        "v(xfe.inn)": common,
        "v(valid)": 1.8 * (time >= valid_from),
        "v(rep)": time * 1e5,
        "i(vvdd)": np.full_like(time, -0.2e-3),
        "i(vvex)": np.full_like(time, -10e-6),
        "i(vvcm)": np.zeros_like(time),
        "i(vrep)": np.full_like(time, -cf * 1e5),
    }


def test_conversion_known_answer(tmp_path):
    write(tmp_path / "wave.txt", converting())
    figures = measure.conversion(measure.read(tmp_path / "wave.txt"), 200e-15, 0.8, PERIOD)
    assert figures["gain_error_pct"] == pytest.approx(1.5, abs=0.01)
    assert figures["settle_error_pct"] < 1e-6
    assert figures["xcm_shift_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["active_mw"] == pytest.approx(0.36 + 0.008, rel=1e-3)
    assert figures["cf_ff"] == pytest.approx(500, rel=1e-3)


def test_conversion_sign_and_scale(tmp_path):
    swapped = converting(error=-0.02)
    swapped["v(outp)"], swapped["v(outn)"] = swapped["v(outn)"], swapped["v(outp)"]
    write(tmp_path / "wave.txt", swapped)
    assert measure.conversion(measure.read(tmp_path / "wave.txt"), 200e-15, 0.8, PERIOD)["gain_error_pct"] == pytest.approx(-198, abs=0.1)
    write(tmp_path / "wave.txt", converting(cf=1e-12, error=0.0))
    assert measure.conversion(measure.read(tmp_path / "wave.txt"), 200e-15, 0.8, PERIOD)["gain_error_pct"] == pytest.approx(0, abs=0.01)
    write(tmp_path / "wave.txt", converting(shift=-0.8e-3))
    assert measure.conversion(measure.read(tmp_path / "wave.txt"), 200e-15, 0.8, PERIOD)["xcm_shift_mv"] == pytest.approx(-0.8, abs=0.01)


def test_settling_slow_and_fast(tmp_path):
    write(tmp_path / "wave.txt", converting(tau=0.2e-6))
    fast = measure.conversion(measure.read(tmp_path / "wave.txt"), 200e-15, 0.8, PERIOD)["settle_error_pct"]
    write(tmp_path / "wave.txt", converting(tau=0.5e-6))
    slow = measure.conversion(measure.read(tmp_path / "wave.txt"), 200e-15, 0.8, PERIOD)["settle_error_pct"]
    assert fast == pytest.approx(100 * math.exp(-2.599 / 0.2), rel=0.05)
    assert slow == pytest.approx(100 * math.exp(-2.599 / 0.5), rel=0.02)


def test_offset_known_answer(tmp_path):
    write(tmp_path / "wave.txt", converting(dc=1e-15, error=0.0))
    assert measure.offset(measure.read(tmp_path / "wave.txt"), 0.8)["offset_ff"] == pytest.approx(1.0, rel=1e-3)


def waking(valid, falls=(44.99e-6, 90.01e-6), rises=(39.9005e-6, 84.898e-6), factors=None, stop=120.5e-6):
    """One macro through several wakes: pd falls and rises at the given times (it starts low), valid is high
    in the given intervals, and the output of period k is the final value times factors[k]."""
    time = np.arange(0, stop, STEP)
    periods = int(stop / PERIOD) + 1
    ph2 = sum(pulse(time, k * PERIOD + 2.3e-6, k * PERIOD + 4.9e-6) for k in range(periods))
    pd = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        pd += pulse(time, rise, fall)
    flag = sum(((time >= start) & (time < end)).astype(float) for start, end in valid)
    scale = np.ones_like(time)
    for period, factor in (factors or {}).items():
        scale[(time >= period * PERIOD) & (time < (period + 1) * PERIOD)] = factor
    vdiff = 0.64 * scale
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(pd)": 1.8 * pd, "v(ph2)": 1.8 * ph2,
            "v(outp)": 0.9 + vdiff / 2, "v(outn)": 0.9 - vdiff / 2, "v(valid)": 1.8 * flag}


VALID = [(25e-6, 39.9015e-6), (55e-6, 84.8991e-6), (100e-6, 200e-6)]


def test_wakeup_known_answer(tmp_path):
    write(tmp_path / "wave.txt", waking(VALID))
    figures = measure.wakeup(measure.read(tmp_path / "wave.txt"))
    assert figures["valid_us"] == pytest.approx((59.901e-6 - 44.99e-6) * 1e6, abs=0.005)
    assert figures["valid_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["wake_wrong_valid"] == 0
    assert figures["wakes"] == 2


def test_wakeup_slower_wake_in_both_orders(tmp_path):
    slow_first = [(25e-6, 39.9015e-6), (60e-6, 84.8991e-6), (100e-6, 200e-6)]
    slow_second = [(25e-6, 39.9015e-6), (55e-6, 84.8991e-6), (105e-6, 200e-6)]
    write(tmp_path / "wave.txt", waking(slow_first))
    assert measure.wakeup(measure.read(tmp_path / "wave.txt"))["valid_us"] == pytest.approx((64.901e-6 - 44.99e-6) * 1e6, abs=0.005)
    write(tmp_path / "wave.txt", waking(slow_second, stop=125.5e-6))
    assert measure.wakeup(measure.read(tmp_path / "wave.txt"))["valid_us"] == pytest.approx((109.901e-6 - 90.01e-6) * 1e6, abs=0.005)


def test_wakeup_error_in_both_orders(tmp_path):
    for period in (11, 20):
        write(tmp_path / "wave.txt", waking(VALID, factors={period: 1.002}))
        figures = measure.wakeup(measure.read(tmp_path / "wave.txt"))
        assert figures["valid_error_pct"] == pytest.approx(0.2, abs=1e-4)
        assert figures["wake_wrong_valid"] == 1


def test_wrong_valid_counts_only_flagged_samples(tmp_path):
    write(tmp_path / "wave.txt", waking(VALID, factors={5: 0.99, 3: 0.5, 9: 1.0009}))
    figures = measure.wakeup(measure.read(tmp_path / "wave.txt"))
    assert figures["wake_wrong_valid"] == 1
    write(tmp_path / "wave.txt", waking(VALID, factors={5: 0.99, 6: 1.01, 7: 0.9985}))
    assert measure.wakeup(measure.read(tmp_path / "wave.txt"))["wake_wrong_valid"] == 3


def test_wakeup_fails_without_a_settled_end(tmp_path):
    write(tmp_path / "wave.txt", waking([(25e-6, 39.9015e-6), (55e-6, 84.8991e-6), (100e-6, 115e-6)]))
    with pytest.raises(measure.MeasureError):
        measure.wakeup(measure.read(tmp_path / "wave.txt"))
    write(tmp_path / "wave.txt", waking(VALID, falls=(), rises=()))
    with pytest.raises(measure.MeasureError):
        measure.wakeup(measure.read(tmp_path / "wave.txt"))


@pytest.mark.parametrize("name", ["garbled_wave.txt", "short_row_wave.txt", "absent_wave.txt"])
def test_bad_input_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read(os.path.join(CASES, name))


def test_missing_column_and_too_few_samples(tmp_path):
    columns = converting()
    del columns["v(valid)"]
    write(tmp_path / "wave.txt", columns)
    with pytest.raises(measure.MeasureError):
        measure.conversion(measure.read(tmp_path / "wave.txt"), 200e-15, 0.8, PERIOD)
    write(tmp_path / "wave.txt", converting(valid_from=20e-6))
    with pytest.raises(measure.MeasureError):
        measure.conversion(measure.read(tmp_path / "wave.txt"), 200e-15, 0.8, PERIOD)


def test_command_line_fails_on_garbled_input(tmp_path, capsys):
    os.environ["SIGNOFF_DIR"] = CASES
    with pytest.raises(measure.MeasureError):
        measure.main(["conversion", "garbled_wave.txt", "dc=2e-13", "vex=0.8", "period=5e-6"])


def test_noise_known_answer(tmp_path):
    with open(tmp_path / "noise.txt", "w") as handle:
        handle.write("frequency transfer_v2 summing_v2 plate_v2 cf\n1e6 4e-7 1e-8 2e-8 5e-13\n")
    figures = measure.noise(measure.read(tmp_path / "noise.txt"), 0.8, 5.7e-12)
    expected = math.sqrt(4e-7 + 1e-8 * 12.4**2 + 2e-8) * 5e-13 / 1.6 * 1e15
    assert figures["noise_ff"] == pytest.approx(expected, rel=1e-9)
    assert figures["frozen_mv"] == pytest.approx(math.sqrt(1e-8) * 12.4 * 1e3, rel=1e-9)
    doubled = measure.noise(measure.read(tmp_path / "noise.txt"), 0.4, 5.7e-12)["noise_ff"]
    assert doubled == pytest.approx(2 * expected, rel=1e-9)


def test_noise_fails_on_missing_or_negative_parts(tmp_path):
    with open(tmp_path / "noise.txt", "w") as handle:
        handle.write("frequency transfer_v2 summing_v2 cf\n1e6 4e-7 1e-8 5e-13\n")
    with pytest.raises(measure.MeasureError):
        measure.noise(measure.read(tmp_path / "noise.txt"), 0.8, 5.7e-12)
    with open(tmp_path / "noise.txt", "w") as handle:
        handle.write("frequency transfer_v2 summing_v2 plate_v2 cf\n1e6 4e-7 -1e-8 2e-8 5e-13\n")
    with pytest.raises(measure.MeasureError):
        measure.noise(measure.read(tmp_path / "noise.txt"), 0.8, 5.7e-12)


def starting(final=5e-6, tau=0.3e-6, pd_fall=1e-6, stop=12e-6, overshoot=0.0, sign=-1):
    """A reference copy that rises after pd falls as 1 - exp(-t/tau), with an optional decaying overshoot."""
    time = np.arange(0, stop, 2e-9)
    after = np.clip(time - pd_fall, 0, None)
    current = final * (1 - np.exp(-after / tau) + overshoot * after / tau * np.exp(-after / tau)) * (time > pd_fall)
    brdy = 1.8 * (time > pd_fall + 0.4e-6)
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(pd)": 1.8 * pulse(time, -1e-6, pd_fall),
            "v(brdy)": brdy, "i(vcopy)": sign * current}


def test_startup_known_answer(tmp_path):
    write(tmp_path / "wave.txt", starting())
    figures = measure.startup(measure.read(tmp_path / "wave.txt"))
    assert figures["ref_start_us"] == pytest.approx(0.3 * math.log(100) + 0.001, abs=0.005)
    assert figures["brdy_us"] == pytest.approx(0.4, abs=0.005)
    write(tmp_path / "wave.txt", starting(tau=0.6e-6, sign=1))
    assert measure.startup(measure.read(tmp_path / "wave.txt"))["ref_start_us"] == pytest.approx(0.6 * math.log(100) + 0.001, abs=0.01)


def test_startup_never_started_fails_the_limit(tmp_path):
    write(tmp_path / "wave.txt", starting(final=1e-9))
    figures = measure.startup(measure.read(tmp_path / "wave.txt"))
    assert figures["started"] == 0
    assert figures["ref_start_us"] == pytest.approx(11, abs=0.01)


def test_startup_overshoot_counts_until_back_in_band(tmp_path):
    write(tmp_path / "wave.txt", starting(overshoot=1.0))
    # 1 + (x - 1) exp(-x) stays above 1.01 until x = 6.267
    assert measure.startup(measure.read(tmp_path / "wave.txt"))["ref_start_us"] == pytest.approx(0.3 * 6.267, abs=0.01)


def ramping(trip=1.5, stop=1.1e-3, valid_trip=None):
    time = np.arange(0, stop, 100e-9)
    vdd = np.minimum(time / 1e-3, 1) * 1.62
    brdy = np.where(vdd >= trip, vdd, 0.0)
    columns = {"time": time, "v(vdd)": vdd, "v(brdy)": brdy, "i(vcopy)": np.full_like(time, -4.8e-6)}
    if valid_trip is not None:
        columns["v(valid)"] = np.where(vdd >= valid_trip, vdd, 0.0)
    return columns


def test_ramp_known_answer(tmp_path):
    for trip in (1.45, 1.55):
        write(tmp_path / "wave.txt", ramping(trip))
        figures = measure.ramp(measure.read(tmp_path / "wave.txt"))
        assert figures["brdy_vdd_v"] == pytest.approx(trip, abs=0.002)
        assert figures["brdy_final"] == pytest.approx(1.62)
        assert figures["iref_rel"] == pytest.approx(0.96)


def test_ramp_valid_level(tmp_path):
    write(tmp_path / "wave.txt", ramping(1.5, valid_trip=1.52))
    figures = measure.ramp(measure.read(tmp_path / "wave.txt"))
    assert figures["brdy_vdd_v"] == pytest.approx(1.5, abs=0.002)
    assert figures["valid_vdd_v"] == pytest.approx(1.52, abs=0.002)
    write(tmp_path / "wave.txt", ramping(1.5, valid_trip=1.7))
    with pytest.raises(measure.MeasureError):
        measure.ramp(measure.read(tmp_path / "wave.txt"))


def test_ramp_without_a_rise_fails(tmp_path):
    write(tmp_path / "wave.txt", ramping(trip=2.0))
    with pytest.raises(measure.MeasureError):
        measure.ramp(measure.read(tmp_path / "wave.txt"))


FREQUENCY = np.logspace(1, 9, 161)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def test_middlebrook_recovers_a_loaded_loop():
    gain = two_pole(3000, 1e3, 50e6)
    inner = 1 / (1j * 2 * np.pi * FREQUENCY * 2e-12) + 20e3
    outer = 5e3 + 1j * 2 * np.pi * FREQUENCY * 1e-6
    voltage_ratio = gain + outer / inner
    node = 1 / (1 / inner + (1 + gain) / outer)
    returned = node / inner - 1
    expected = gain * inner / (inner + outer)
    assert np.allclose(measure.middlebrook(voltage_ratio, returned), expected, rtol=1e-9)


def test_margin_known_answers():
    # a pole at 10 Hz and one at 1 MHz, with the gain that crosses at 1 MHz: 45 degrees there
    gain = math.sqrt(2) * math.sqrt(1 + 1e10)
    crossover, phase_margin = measure.margin(FREQUENCY, two_pole(gain, 10, 1e6))
    assert crossover == pytest.approx(1e6, rel=0.02)
    assert phase_margin == pytest.approx(45.0, abs=0.3)
    crossover, phase_margin = measure.margin(FREQUENCY, two_pole(1e5, 10, 4e6))
    expected = 180 - math.degrees(math.atan(crossover / 10)) - math.degrees(math.atan(crossover / 4e6))
    assert phase_margin == pytest.approx(expected, abs=0.3)
    assert phase_margin == pytest.approx(76.3, abs=0.5)


def test_margin_refuses_positive_feedback_and_no_crossover():
    for first in (10, 1e3, 1e5):
        with pytest.raises(measure.MeasureError):
            measure.margin(FREQUENCY, -two_pole(1e5, first, 4e6))
        assert measure.margin(FREQUENCY, two_pole(1e5, first, 4e6))[1] > 0
    with pytest.raises(measure.MeasureError):
        measure.margin(FREQUENCY, two_pole(0.5, 10, 4e6))


def test_stability_file_and_bad_files(tmp_path):
    names = ["tva", "iaa", "tvb", "iab", "tvi", "iai", "cm_back", "cm_forward", "az_forward", "az_back"]
    loop = two_pole(1e5, 10, 4e6)
    # a break with an ideal voltage-driven input: the current ratio is unbounded, so T is the voltage ratio
    values = {"tva": loop, "iaa": np.full_like(loop, -1 + 1e-12), "tvb": loop, "iab": np.full_like(loop, -1 + 1e-12),
              "tvi": loop, "iai": np.full_like(loop, -1 + 1e-12), "cm_back": -loop, "cm_forward": np.ones_like(loop),
              "az_forward": np.ones_like(loop), "az_back": -loop}
    with open(tmp_path / "loops.txt", "w") as handle:
        handle.write("frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for index, frequency in enumerate(FREQUENCY):
            handle.write(f"{frequency:.9e} " + " ".join(f"{values[name][index].real:.12e} {values[name][index].imag:.12e}" for name in names) + "\n")
    figures = measure.stability(measure.read_ac(tmp_path / "loops.txt"))
    for name in ("pm_deg", "pm_az_deg", "pm_cm_deg", "pm_icm_deg", "pm_icm_az_deg"):
        assert figures[name] == pytest.approx(76.3, abs=0.5)
    with open(tmp_path / "loops.txt", "w") as handle:
        handle.write("frequency tva tva iaa\n1 1 0 1\n2 1 0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_ac(tmp_path / "loops.txt")
