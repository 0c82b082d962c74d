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


def converting(dc=200e-15, vex=0.8, cf=0.5e-12, error=0.015, tau=0.1e-6, shift=0.5e-3, valid_from=10e-6, droop=0.0,
               step=0.0, kick=0.0):
    """A conversion with known figures: five normal periods, then a ph2 of 10 us. The output droops by the
    given share per second after each ph2 rises and steps down by the given share at each falling edge of
    ph2. The supply current is higher in ph2, and the ICMFB's output dips and peaks in the measured ph2
    and goes further outside it."""
    time = np.arange(0, 37.4e-6, STEP)
    starts = [k * PERIOD + 2.3e-6 for k in range(6)]
    stops = [k * PERIOD + 4.9e-6 for k in range(5)] + [37.3e-6]
    ph2 = sum(pulse(time, start, stop) for start, stop in zip(starts, stops))
    ph1e = sum(pulse(time, k * PERIOD, k * PERIOD + 2.15e-6) for k in range(6))
    final = 2 * dc * vex / cf * (1 + error)
    vdiff = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        inside = time >= start
        since = time[inside] - start
        edge = np.clip((time[inside] - stop + 2e-9) / 2e-9, 0, 1)
        vdiff[inside] = final * ((1 - np.exp(-since / tau)) * (1 - droop * since) - step * edge)
    held = sum(pulse(time, k * PERIOD + 2.3e-6, k * PERIOD + 5e-6) for k in range(5))
    kicked = sum(pulse(time, k * PERIOD + 2.15e-6, k * PERIOD + 2.3e-6) for k in range(5))
    common = 0.9 + shift * held + kick * kicked
    icm = 0.6 - 0.08 * pulse(time, 22.9e-6, 23.1e-6, 50e-9) + 0.11 * pulse(time, 23.9e-6, 24.1e-6, 50e-9)
    icm += 0.3 * pulse(time, 25.4e-6, 25.6e-6, 50e-9) - 0.2 * pulse(time, 17.9e-6, 18.1e-6, 50e-9)
    icm -= 0.25 * pulse(time, 20.9e-6, 21.1e-6, 50e-9)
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
        "v(xfe.xdut.xana.icm)": icm,
        "v(valid)": 1.8 * (time >= valid_from),
        "v(rep)": time * 1e5,
        "i(vvdd)": -0.1e-3 - 0.2e-3 * ph2,
        "i(vvex)": np.full_like(time, -10e-6),
        "i(vvcm)": np.full_like(time, -20e-6),
        "i(vrep)": np.full_like(time, -cf * 1e5),
    }


def convert(tmp_path, columns, dc=200e-15, vex=0.8):
    write(tmp_path / "wave.txt", columns)
    return measure.conversion(measure.read(tmp_path / "wave.txt"), dc, vex, PERIOD)


def test_conversion_known_answer(tmp_path):
    figures = convert(tmp_path, converting())
    assert figures["gain_error_pct"] == pytest.approx(1.5, abs=0.01)
    assert figures["settle_error_pct"] < 1e-6
    assert figures["droop_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["xcm_shift_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["cf_ff"] == pytest.approx(500, rel=1e-3)


def test_power_over_the_whole_period(tmp_path):
    # the measured period holds 2.598 us of ph2 at 0.3 ma and the rest at 0.1 ma; vcm delivers 20 ua
    expected = 1.8 * (0.1 + 0.2 * 2.598 / 5) + 0.8 * 0.01 + 0.9 * 0.02
    assert convert(tmp_path, converting())["active_mw"] == pytest.approx(expected, rel=1e-3)
    sinking = converting()
    sinking["i(vvcm)"] = -sinking["i(vvcm)"]
    assert convert(tmp_path, sinking)["active_mw"] == pytest.approx(expected - 2 * 0.9 * 0.02, rel=1e-3)


def test_icm_range_in_the_measured_ph2(tmp_path):
    figures = convert(tmp_path, converting())
    assert figures["icm_min_v"] == pytest.approx(0.52, abs=1e-6)
    assert figures["icm_max_v"] == pytest.approx(0.71, abs=1e-6)
    assert figures["icm_headroom_v"] == pytest.approx(1.8 - 0.71, abs=1e-6)
    columns = converting()
    del columns["v(xfe.xdut.xana.icm)"]
    with pytest.raises(measure.MeasureError):
        convert(tmp_path, columns)


def test_conversion_sign_and_scale(tmp_path):
    swapped = converting(error=-0.02)
    swapped["v(outp)"], swapped["v(outn)"] = swapped["v(outn)"], swapped["v(outp)"]
    assert convert(tmp_path, swapped)["gain_error_pct"] == pytest.approx(-198, abs=0.1)
    assert convert(tmp_path, converting(cf=1e-12, error=0.0))["gain_error_pct"] == pytest.approx(0, abs=0.01)
    assert convert(tmp_path, converting(shift=-0.8e-3))["xcm_shift_mv"] == pytest.approx(-0.8, abs=0.01)
    # the kick of ph1e falling is not part of the shift
    assert convert(tmp_path, converting(kick=0.3e-3))["xcm_shift_mv"] == pytest.approx(0.5, abs=0.01)


def test_replica_leaves_out_the_ends_of_its_ramp(tmp_path):
    columns = converting()
    ends = (columns["time"] < 2e-6) | (columns["time"] > 36e-6)
    columns["i(vrep)"][ends] *= 3
    assert convert(tmp_path, columns)["cf_ff"] == pytest.approx(500, rel=1e-3)


def test_mean_weighs_the_time_steps():
    data = {"time": np.array([0, 1, 1.5, 2, 4.0]), "i(x)": np.array([0, 2, 2, 2, 0.0])}
    assert measure.mean(data, "i(x)", 0, 4) == pytest.approx((1 + 2 + 2) / 4)


def test_settling_slow_and_fast(tmp_path):
    fast = convert(tmp_path, converting(tau=0.2e-6))["settle_error_pct"]
    slow = convert(tmp_path, converting(tau=0.5e-6))["settle_error_pct"]
    # read 20 ns ahead of the would-be sampling edge, 2.598 us after ph2 rose
    assert fast == pytest.approx(100 * math.exp(-2.579 / 0.2), rel=0.05)
    assert slow == pytest.approx(100 * math.exp(-2.579 / 0.5), rel=0.02)


def test_settling_through_edge_step_and_droop(tmp_path):
    # 0.16% short at the sampling time, a 0.03% step at each falling edge and 0.053% of droop over the
    # rest of the long ph2: the edge sample against the end of the long ph2 would read 0.083%
    droop = 0.053e-2 / 7.4e-6
    figures = convert(tmp_path, converting(tau=0.4e-6, droop=droop, step=0.03e-2))
    assert figures["settle_error_pct"] == pytest.approx(100 * math.exp(-2.579 / 0.4), rel=0.01)
    assert figures["droop_pct"] == pytest.approx(100 * droop * 7.4e-6 / (1 - droop * 2.579e-6), rel=0.01)
    figures = convert(tmp_path, converting(droop=droop, step=0.03e-2))
    assert figures["settle_error_pct"] < 1e-4
    assert figures["gain_error_pct"] == pytest.approx(((1 - droop * 2.599e-6) * (1 - 0.015e-2) * 1.015 - 1) * 100, abs=2e-3)


def test_settling_needs_a_long_last_ph2(tmp_path):
    columns = converting()
    short = columns["time"] >= 33.3e-6
    columns["v(ph2)"][short] = 0
    with pytest.raises(measure.MeasureError):
        convert(tmp_path, columns)


def test_offset_known_answer(tmp_path):
    write(tmp_path / "wave.txt", converting(dc=1e-15, error=0.0))
    assert measure.offset(measure.read(tmp_path / "wave.txt"), 0.8)["offset_ff"] == pytest.approx(1.0, rel=1e-3)
    columns = converting(dc=-2e-15, error=0.0, valid_from=5e-6)
    second = (columns["time"] > 12e-6) & (columns["time"] < 16e-6)
    columns["v(outp)"][second] = columns["v(outn)"][second]
    write(tmp_path / "wave.txt", columns)
    assert measure.offset(measure.read(tmp_path / "wave.txt"), 0.8)["offset_ff"] == pytest.approx(-2.0, rel=1e-3)


def waking(valid, falls=(44.99e-6, 90.01e-6), rises=(39.9005e-6, 84.898e-6), factors=None, stop=160.5e-6, delays=(0.5e-6, 0.3e-6)):
    """One macro through several wakes: pd falls and rises at the given times (it starts low), bias ready
    rises the given delay after each fall and falls with pd, valid is high in the given intervals, and the
    output of period k is the final value times factors[k]."""
    time = np.arange(0, stop, STEP)
    periods = int(stop / PERIOD) + 1
    ph1 = sum(pulse(time, k * PERIOD, k * PERIOD + 2.2e-6) for k in range(periods))
    ph2 = sum(pulse(time, k * PERIOD + 2.3e-6, k * PERIOD + 4.9e-6) for k in range(periods))
    pd = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        pd += pulse(time, rise, fall)
    ready = pulse(time, -1e-6, rises[0]) if rises else np.ones_like(time)
    for index, (fall, delay) in enumerate(zip(falls, delays)):
        ready += pulse(time, fall + delay, rises[index + 1] if index + 1 < len(rises) else 2 * stop)
    flag = sum(((time >= start) & (time < end)).astype(float) for start, end in valid)
    scale = np.ones_like(time)
    for period, factor in (factors or {}).items():
        scale[(time >= period * PERIOD) & (time < (period + 1) * PERIOD)] = factor
    vdiff = 0.64 * scale
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(pd)": 1.8 * pd, "v(ph1)": 1.8 * ph1, "v(ph2)": 1.8 * ph2,
            "v(outp)": 0.9 + vdiff / 2, "v(outn)": 0.9 - vdiff / 2, "v(valid)": 1.8 * flag, "v(xfe.xdut.brdy)": 1.8 * ready}


VALID = [(25e-6, 39.9015e-6), (55e-6, 84.8991e-6), (100e-6, 200e-6)]


def wake(tmp_path, columns):
    write(tmp_path / "wave.txt", columns)
    return measure.wakeup(measure.read(tmp_path / "wave.txt"))


def test_wakeup_known_answer(tmp_path):
    figures = wake(tmp_path, waking(VALID))
    assert figures["valid_us"] == pytest.approx((59.901e-6 - 44.99e-6) * 1e6, abs=0.005)
    assert figures["valid_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["wake_wrong_valid"] == 0
    assert figures["wakes"] == 2


def test_wakeup_slower_wake_in_both_orders(tmp_path):
    slow_first = [(25e-6, 39.9015e-6), (60e-6, 84.8991e-6), (100e-6, 200e-6)]
    slow_second = [(25e-6, 39.9015e-6), (55e-6, 84.8991e-6), (105e-6, 200e-6)]
    assert wake(tmp_path, waking(slow_first))["valid_us"] == pytest.approx((64.901e-6 - 44.99e-6) * 1e6, abs=0.005)
    figures = wake(tmp_path, waking(slow_second, stop=165.5e-6))
    assert figures["valid_us"] == pytest.approx((109.901e-6 - 90.01e-6) * 1e6, abs=0.005)


def test_wakeup_error_in_both_orders(tmp_path):
    for period in (11, 20):
        figures = wake(tmp_path, waking(VALID, factors={period: 1.002}))
        assert figures["valid_error_pct"] == pytest.approx(0.2, abs=1e-4)
        assert figures["wake_wrong_valid"] == 1


def test_wakeup_reference_is_the_settled_end(tmp_path):
    # period 14 lies three periods after the first valid sample of the first wake; the end of the run
    # settles 0.04% above the first valid samples
    ending = {period: 1.0004 for period in range(29, 32)}
    figures = wake(tmp_path, waking(VALID, factors={14: 1.0008, **ending}))
    assert figures["valid_error_pct"] == pytest.approx((1 - 1 / 1.0004) * 100, rel=1e-4)
    assert figures["wake_wrong_valid"] == 0
    figures = wake(tmp_path, waking(VALID, factors={14: 1.0008}))
    assert figures["valid_error_pct"] == pytest.approx(0, abs=1e-6)


def test_wakeup_refuses_a_drifting_end(tmp_path):
    with pytest.raises(measure.MeasureError):
        wake(tmp_path, waking(VALID, factors={30: 1.0001}))
    assert wake(tmp_path, waking(VALID, factors={30: 1.00001}))["valid_error_pct"] == pytest.approx(0, abs=1e-6)


def test_wrong_valid_counts_only_flagged_samples(tmp_path):
    figures = wake(tmp_path, waking(VALID, factors={5: 0.99, 3: 0.5, 9: 1.0009}))
    assert figures["wake_wrong_valid"] == 1
    assert wake(tmp_path, waking(VALID, factors={5: 0.99, 6: 1.01, 7: 0.9985}))["wake_wrong_valid"] == 3


def test_bias_ready_against_ph1_in_both_orders(tmp_path):
    # pd falls 1 ns ahead of its given time, bias ready rises 1 ns after its delay and ph1 1 ns into its period
    cases = (((0.5e-6, 0.3e-6), 310, 4510), ((0.3e-6, 0.5e-6), 290, 4490), ((4.96e-6, 0.02e-6), 30, 50))
    for delays, after, before in cases:
        figures = wake(tmp_path, waking(VALID, delays=delays))
        assert figures["brdy_min_us"] == pytest.approx(min(delays) * 1e6 + 0.002, abs=1e-4)
        assert figures["brdy_max_us"] == pytest.approx(max(delays) * 1e6 + 0.002, abs=1e-4)
        assert figures["brdy_after_edge_ns"] == pytest.approx(after, abs=0.1)
        assert figures["brdy_before_edge_ns"] == pytest.approx(before, abs=0.1)


def test_bias_ready_counts_from_its_last_rise(tmp_path):
    columns = waking(VALID)
    columns["v(xfe.xdut.brdy)"][(columns["time"] >= 46e-6) & (columns["time"] < 48e-6)] = 0
    figures = wake(tmp_path, columns)
    assert figures["brdy_rises"] == 2
    assert figures["brdy_max_us"] == pytest.approx(48e-6 * 1e6 - 44.989, abs=0.002)
    assert figures["brdy_min_us"] == pytest.approx(0.302, abs=0.002)
    assert figures["brdy_after_edge_ns"] == pytest.approx(310, abs=1)
    assert wake(tmp_path, waking(VALID))["brdy_rises"] == 1


def test_wakeup_fails_without_a_settled_end(tmp_path):
    with pytest.raises(measure.MeasureError):
        wake(tmp_path, waking([(25e-6, 39.9015e-6), (55e-6, 84.8991e-6), (100e-6, 155e-6)]))
    with pytest.raises(measure.MeasureError):
        wake(tmp_path, waking([(25e-6, 39.9015e-6), (55e-6, 84.8991e-6), (110e-6, 200e-6)]))
    with pytest.raises(measure.MeasureError):
        wake(tmp_path, waking(VALID, falls=(), rises=()))


def test_wakeup_fails_without_bias_ready(tmp_path):
    columns = waking(VALID)
    columns["v(xfe.xdut.brdy)"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        wake(tmp_path, columns)
    del columns["v(xfe.xdut.brdy)"]
    with pytest.raises(measure.MeasureError):
        wake(tmp_path, columns)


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


def noise_file(path, parts="transfer_v2 summing_v2 plate_v2 cf noise_gain", values="4e-7 1e-8 2e-8 5e-13 12.4"):
    with open(path, "w") as handle:
        handle.write(f"frequency {parts}\n1e5 {values}\n")
    return measure.read(path)


def test_noise_known_answer(tmp_path):
    figures = measure.noise(noise_file(tmp_path / "noise.txt"), 0.8)
    expected = math.sqrt(4e-7 + 1e-8 * 12.4**2 + 2e-8) * 5e-13 / 1.6 * 1e15
    assert figures["noise_ff"] == pytest.approx(expected, rel=1e-9)
    assert figures["frozen_mv"] == pytest.approx(math.sqrt(1e-8) * 12.4 * 1e3, rel=1e-9)
    assert figures["csum_pf"] == pytest.approx(5.7, rel=1e-9)
    assert figures["noise_gain"] == pytest.approx(12.4, rel=1e-9)
    doubled = measure.noise(noise_file(tmp_path / "noise.txt"), 0.4)["noise_ff"]
    assert doubled == pytest.approx(2 * expected, rel=1e-9)
    larger = measure.noise(noise_file(tmp_path / "noise.txt", values="4e-7 1e-8 2e-8 5e-13 13.3"), 0.8)
    assert larger["frozen_mv"] == pytest.approx(math.sqrt(1e-8) * 13.3 * 1e3, rel=1e-9)
    assert larger["csum_pf"] == pytest.approx(6.15, rel=1e-9)


def test_noise_fails_on_missing_or_negative_parts(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.noise(noise_file(tmp_path / "noise.txt", "transfer_v2 summing_v2 cf noise_gain", "4e-7 1e-8 5e-13 12.4"), 0.8)
    with pytest.raises(measure.MeasureError):
        measure.noise(noise_file(tmp_path / "noise.txt", "transfer_v2 summing_v2 plate_v2 cf", "4e-7 1e-8 2e-8 5e-13"), 0.8)
    with pytest.raises(measure.MeasureError):
        measure.noise(noise_file(tmp_path / "noise.txt", values="4e-7 -1e-8 2e-8 5e-13 12.4"), 0.8)
    for gain in ("-12.4", "0.9"):
        with pytest.raises(measure.MeasureError):
            measure.noise(noise_file(tmp_path / "noise.txt", values=f"4e-7 1e-8 2e-8 5e-13 {gain}"), 0.8)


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


def test_startup_takes_the_last_rise_of_bias_ready(tmp_path):
    columns = starting()
    columns["v(brdy)"][(columns["time"] > 1.6e-6) & (columns["time"] < 3e-6)] = 0
    write(tmp_path / "wave.txt", columns)
    assert measure.startup(measure.read(tmp_path / "wave.txt"))["brdy_us"] == pytest.approx(2, abs=0.005)


def test_startup_never_started_fails_the_limit(tmp_path):
    write(tmp_path / "wave.txt", starting(final=1e-9))
    figures = measure.startup(measure.read(tmp_path / "wave.txt"))
    assert figures["started"] == 0
    assert figures["ref_start_us"] == pytest.approx(11, abs=0.01)


def test_startup_overshoot_counts_until_back_in_band(tmp_path):
    write(tmp_path / "wave.txt", starting(overshoot=1.0))
    # 1 + (x - 1) exp(-x) stays above 1.01 until x = 6.267
    assert measure.startup(measure.read(tmp_path / "wave.txt"))["ref_start_us"] == pytest.approx(0.3 * 6.267, abs=0.01)


def test_bias_settle_known_answer(tmp_path):
    columns = starting(stop=16e-6)
    time = columns["time"]
    after = np.clip(time - 1e-6, 0, None)
    # vbn reaches 0.1% at 0.2 ln(1000) us after pd falls, vps 2 us later
    columns["v(vbn)"] = 0.6 * (1 - np.exp(-after / 0.2e-6))
    columns["v(vps)"] = 1.8 - 0.15 * (1 - np.exp(-np.clip(after - 2e-6, 0, None) / 0.2e-6))
    write(tmp_path / "wave.txt", columns)
    figures = measure.startup(measure.read(tmp_path / "wave.txt"))
    # the vps band is 0.1% of its own 1.65 V
    vps_settled = 2 + 0.2 * math.log(0.15 / 1.65e-3)
    assert figures["bias_settle_us"] == pytest.approx(vps_settled, abs=0.01)
    assert figures["bias_spare_us"] == pytest.approx(0.4 + 5 - vps_settled, abs=0.01)


def test_bias_settle_needs_a_quiet_end(tmp_path):
    columns = starting(stop=16e-6)
    columns["v(vbn)"] = 0.6 + 0.01 * np.sin(columns["time"] / 1e-6)
    write(tmp_path / "wave.txt", columns)
    with pytest.raises(measure.MeasureError):
        measure.startup(measure.read(tmp_path / "wave.txt"))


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


def test_ramp_takes_the_first_rise(tmp_path):
    columns = ramping(1.5, valid_trip=1.52)
    vdd = columns["v(vdd)"]
    columns["v(brdy)"] = np.where(((vdd >= 1.47) & (vdd < 1.49)) | (vdd >= 1.5), vdd, 0.0)
    columns["v(valid)"] = np.where(((vdd >= 1.51) & (vdd < 1.515)) | (vdd >= 1.52), vdd, 0.0)
    write(tmp_path / "wave.txt", columns)
    figures = measure.ramp(measure.read(tmp_path / "wave.txt"))
    assert figures["brdy_vdd_v"] == pytest.approx(1.47, abs=0.002)
    assert figures["valid_vdd_v"] == pytest.approx(1.51, abs=0.002)


def test_ramp_without_a_rise_fails(tmp_path):
    write(tmp_path / "wave.txt", ramping(trip=2.0))
    with pytest.raises(measure.MeasureError):
        measure.ramp(measure.read(tmp_path / "wave.txt"))


STEPS = [1.35 + 0.0135 * step for step in range(21)]
RAMP = [1.35] + STEPS[1:] + [1.62] * 7
DESCENT = [level for level in reversed(STEPS[15:20]) for _ in range(7)]


def static_conversion(supply):
    """1% under 2 dc vex / cf = 0.8 V at 1.62 V, and 0.15% lower at 1.5795 V."""
    return 0.8 * 0.99 * (1 + (supply - 1.62) * 0.0015 / 0.0405)


def staircase(valid_from=17, outputs=None, static=static_conversion, levels=RAMP + DESCENT, valid_to=None, cf=0.5e-12):
    """The front end through the supply steps of the ramp bench, one a period and each taken 0.5 to 1.5 us into
    it: up from 1.35 to 1.62 V, eight periods at 1.62 V, then down the top five steps with seven periods at
    each. The output of period k is the static conversion at its supply times outputs[k], and valid is high
    from period valid_from until period valid_to."""
    stop = len(levels) * PERIOD + 0.5e-6
    time = np.arange(0, stop, 10e-9)
    period = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    previous = np.array([levels[0]] + levels[:-1])[period]
    share = np.clip((time - period * PERIOD - 0.5e-6) / 1e-6, 0, 1)
    vdd = previous + (np.array(levels)[period] - previous) * share
    ph2 = sum(pulse(time, k * PERIOD + 2.3e-6, k * PERIOD + 4.9e-6) for k in range(len(levels)))
    factors = np.array([static(level) * (outputs or {}).get(k, 1.0) for k, level in enumerate(levels)])
    vdiff = factors[period]
    flag = (period >= valid_from) & (period < (valid_to or len(levels)))
    return {"time": time, "v(vdd)": vdd, "v(ph2)": vdd * ph2, "v(outp)": 0.81 + vdiff / 2, "v(outn)": 0.81 - vdiff / 2,
            "v(valid)": vdd * flag, "v(vexs)": np.full_like(time, 0.8), "v(dcf)": np.full_like(time, 250e-15),
            "v(rep)": time * 1e4, "i(vrep)": np.full_like(time, -cf * 1e4)}


def ramp_figures(tmp_path, columns):
    write(tmp_path / "wave.txt", columns)
    return measure.supplyramp(measure.read(tmp_path / "wave.txt"))


def test_supply_ramp_known_answer(tmp_path):
    figures = ramp_figures(tmp_path, staircase())
    assert figures["ramp_wrong_valid"] == 0
    assert figures["ramp_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["ramp_top_difference_pct"] == pytest.approx(-0.15, abs=1e-5)
    assert figures["ramp_gain_error_pct"] == pytest.approx((0.99 * 0.9985 - 1) * 100, abs=1e-4)
    assert figures["ramp_reference_drift_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["ramp_valid_vdd_v"] == pytest.approx(1.5795, abs=1e-6)
    assert figures["ramp_valid_count"] == 11


def test_supply_ramp_unsettled_sample_is_wrong(tmp_path):
    figures = ramp_figures(tmp_path, staircase(outputs={18: 1.002, 19: 0.9992}))
    assert figures["ramp_wrong_valid"] == 1
    assert figures["ramp_error_pct"] == pytest.approx(0.2, rel=1e-4)
    figures = ramp_figures(tmp_path, staircase(outputs={20: 1.0015, 21: 1.0009}))
    assert figures["ramp_wrong_valid"] == 1
    assert figures["ramp_error_pct"] == pytest.approx(0.15, rel=1e-4)


def test_supply_ramp_settled_sample_outside_the_bound_is_wrong(tmp_path):
    for scale, sign in ((0.985, -1), (1.015, 1)):
        figures = ramp_figures(tmp_path, staircase(static=lambda supply: 0.8 * scale * (1 - sign * (supply - 1.62) * 0.4)))
        assert figures["ramp_wrong_valid"] == 1
        assert figures["ramp_error_pct"] == pytest.approx(0, abs=1e-6)
        assert figures["ramp_gain_error_pct"] == pytest.approx((scale * (1 + sign * 0.0405 * 0.4) - 1) * 100, abs=1e-4)


def test_supply_ramp_conversion_error_uses_the_replica(tmp_path):
    figures = ramp_figures(tmp_path, staircase(cf=0.25e-12))
    assert figures["ramp_gain_error_pct"] == pytest.approx((0.99 * 0.9985 / 2 - 1) * 100, abs=1e-4)
    assert figures["ramp_wrong_valid"] == 11


def test_supply_ramp_worst_in_both_orders(tmp_path):
    for outputs in ({18: 0.998, 20: 1.0015}, {18: 1.0015, 20: 0.998}):
        figures = ramp_figures(tmp_path, staircase(outputs=outputs))
        assert figures["ramp_error_pct"] == pytest.approx(0.2, rel=1e-4)
        assert figures["ramp_wrong_valid"] == 2
    for low, high, worst in ((0.9985, 1.0012, -0.15), (0.9992, 1.0018, 0.18)):
        for outputs in ({17: low, 19: high}, {17: high, 19: low}):
            figures = ramp_figures(tmp_path, staircase(outputs=outputs, static=lambda supply: 0.792))
            assert figures["ramp_top_difference_pct"] == pytest.approx(worst, abs=1e-5)
    for values in ([-0.3, 0.2], [0.2, -0.3]):
        assert measure.furthest(values) == -0.3
    for values in ([0.3, -0.2], [-0.2, 0.3]):
        assert measure.furthest(values) == 0.3


def test_supply_ramp_reference_must_have_settled(tmp_path):
    figures = ramp_figures(tmp_path, staircase(outputs={47: 1.00004}))
    assert figures["ramp_reference_drift_pct"] == pytest.approx(0.004, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        ramp_figures(tmp_path, staircase(outputs={47: 1.00015}))
    with pytest.raises(measure.MeasureError):
        ramp_figures(tmp_path, staircase(outputs={26: 0.99985}))
    # a hold that no flagged sample needs is not judged
    assert ramp_figures(tmp_path, staircase(outputs={61: 1.001}))["ramp_wrong_valid"] == 0


def test_supply_ramp_fails_without_a_reference(tmp_path):
    with pytest.raises(measure.MeasureError):
        ramp_figures(tmp_path, staircase(levels=RAMP))
    with pytest.raises(measure.MeasureError):
        ramp_figures(tmp_path, staircase(valid_from=14))
    with pytest.raises(measure.MeasureError):
        ramp_figures(tmp_path, staircase(valid_to=45))
    with pytest.raises(measure.MeasureError):
        ramp_figures(tmp_path, staircase(valid_from=30))
    assert ramp_figures(tmp_path, staircase(levels=RAMP, valid_from=20))["ramp_valid_count"] == 8


def test_supply_ramp_fails_on_missing_columns(tmp_path):
    for name in ("v(valid)", "v(dcf)", "v(vexs)", "i(vrep)"):
        columns = staircase()
        del columns[name]
        with pytest.raises(measure.MeasureError):
            ramp_figures(tmp_path, columns)
    with pytest.raises(measure.MeasureError):
        ramp_figures(tmp_path, staircase(static=lambda supply: 0.0))


def test_supply_ramp_garbled_input_fails():
    os.environ["SIGNOFF_DIR"] = CASES
    with pytest.raises(measure.MeasureError):
        measure.main(["supplyramp", "supplyramp_garbled.txt"])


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


def test_margin_takes_the_first_crossover():
    # one pole, crossing at 1 MHz with 90 degrees, and a resonance at 30 MHz that lifts the loop above unity again
    frequency = np.logspace(1, 9, 1601)
    ratio = frequency / 30e6
    loop = 1e5 / (1 + 1j * frequency / 10) / (1 - ratio**2 + 1j * ratio / 60)
    assert np.count_nonzero(np.diff(np.abs(loop) >= 1)) == 3
    crossover, phase_margin = measure.margin(frequency, loop)
    assert crossover == pytest.approx(1e6, rel=0.01)
    assert phase_margin == pytest.approx(90, abs=0.5)


BREAKS = (("tva", "iaa", "pm_deg"), ("tvb", "iab", "pm_az_deg"), ("tvi", "iai", "pm_icm_deg"), ("tvpn", "iapn", "pm_pgaten_deg"),
          ("tvpp", "iapp", "pm_pgatep_deg"), ("tvnn", "iann", "pm_ngaten_deg"), ("tvnp", "ianp", "pm_ngatep_deg"))


def loops_file(path, second):
    """A stability readout whose loops have one pole at 10 Hz and a second one each. 1/(1 + T) = 1/(1 + Tv) +
    1/(1 + Ti) is met with Tv = Ti = 2 T + 1, so each break needs both of its injections."""
    loops = {name: two_pole(1e5, 10, pole) for name, pole in second.items()}
    values = {}
    for voltage, current, name in BREAKS:
        values[voltage] = 2 * loops[name] + 1
        values[current] = -values[voltage] / (1 + values[voltage])
    values.update({"cm_forward": 2 * np.ones_like(FREQUENCY), "cm_back": -loops["pm_cm_deg"] / 2,
                   "az_forward": -loops["pm_icm_az_deg"] / 4, "az_back": 4 * np.ones_like(FREQUENCY)})
    names = list(values)
    with open(path, "w") as handle:
        handle.write("frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for index, frequency in enumerate(FREQUENCY):
            handle.write(f"{frequency:.9e} " + " ".join(f"{values[name][index].real:.12e} {values[name][index].imag:.12e}" for name in names) + "\n")
    return loops


SECOND_POLES = {"pm_deg": 4e6, "pm_az_deg": 1e6, "pm_icm_deg": 2e6, "pm_cm_deg": 8e6, "pm_icm_az_deg": 0.5e6,
                "pm_pgaten_deg": 3e6, "pm_pgatep_deg": 6e6, "pm_ngaten_deg": 12e6, "pm_ngatep_deg": 20e6}


def test_stability_file_and_bad_files(tmp_path):
    loops = loops_file(tmp_path / "loops.txt", SECOND_POLES)
    figures = measure.stability(measure.read_ac(tmp_path / "loops.txt"))
    for name in SECOND_POLES:
        crossover, expected = measure.margin(FREQUENCY, loops[name])
        assert figures[name] == pytest.approx(expected, abs=0.05)
        assert figures[name.replace("pm_", "fc_").replace("_deg", "_hz")] == pytest.approx(crossover, rel=1e-3)
    assert len({round(figures[name]) for name in SECOND_POLES}) == len(SECOND_POLES)
    with open(tmp_path / "loops.txt", "w") as handle:
        handle.write("frequency tva tva iaa\n1 1 0 1\n2 1 0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_ac(tmp_path / "loops.txt")


def operating(vds_a, vds_b, sat=0.15, stop=20e-6):
    time = np.linspace(0, stop, 2001)
    phase = pulse(time, 12.3e-6, 14.9e-6) * 1.62 + pulse(time, 17.3e-6, 19.9e-6) * 1.62
    late = time > 17e-6
    return {"time": time, "v(ph2)": phase,
            "@m.a[vds]": np.where(late, vds_a, 0.5), "@m.a[vdsat]": np.full_like(time, -sat),
            "@m.b[vds]": np.where(late, vds_b, 0.5), "@m.b[vdsat]": np.full_like(time, sat)}


def test_saturation_margin_at_the_sampling_edge():
    margins = measure.saturation_margins(operating(-0.2, 0.3), {"source": ["@m.a[vds]"], "sink": ["@m.b[vds]"]})
    assert margins["source"] == pytest.approx(0.05, abs=1e-6)
    assert margins["sink"] == pytest.approx(0.15, abs=1e-6)


def test_saturation_margin_takes_the_worst_in_both_orders():
    for first, second in ((0.19, 0.25), (0.25, 0.19)):
        margins = measure.saturation_margins(operating(first, second), {"stack": ["@m.a[vds]", "@m.b[vds]"]})
        assert margins["stack"] == pytest.approx(0.04, abs=1e-6)


def test_saturation_margin_refuses_a_run_without_a_sampling_edge():
    data = operating(0.2, 0.2)
    data["v(ph2)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.saturation_margins(data, {"stack": ["@m.a[vds]"]})


def test_saturation_margin_refuses_a_missing_device():
    with pytest.raises(measure.MeasureError):
        measure.saturation_margins(operating(0.2, 0.2), {"stack": ["@m.c[vds]"]})
    with pytest.raises(measure.MeasureError):
        measure.saturation_margins(operating(0.2, 0.2), {"stack": []})


def test_booster_margin_is_the_lowest_in_every_order(tmp_path):
    # a second pole at 1.5 MHz and a 1e5 gain from 10 Hz: crossover near 1 MHz with about 34 degrees
    gates = ["pm_pgaten_deg", "pm_pgatep_deg", "pm_ngaten_deg", "pm_ngatep_deg"]
    expected_crossover, expected_margin = measure.margin(FREQUENCY, two_pole(1e5, 10, 1.5e6))
    assert expected_margin == pytest.approx(180 - 90 - math.degrees(math.atan(expected_crossover / 1.5e6)), abs=0.5)
    for weak in gates:
        poles = dict(SECOND_POLES, **{gate: 20e6 for gate in gates})
        poles[weak] = 1.5e6
        loops_file(tmp_path / "loops.txt", poles)
        figures = measure.stability(measure.read_ac(tmp_path / "loops.txt"))
        assert figures["pm_booster_deg"] == pytest.approx(expected_margin, abs=0.05)
        assert figures["fc_booster_hz"] == pytest.approx(expected_crossover, rel=1e-3)
        assert all(figures[gate] > figures["pm_booster_deg"] + 20 for gate in gates if gate != weak)


def test_booster_loop_of_the_wrong_sign_fails(tmp_path):
    loops_file(tmp_path / "loops.txt", SECOND_POLES)
    data = measure.read_ac(tmp_path / "loops.txt")
    flipped = -(2 * two_pole(1e5, 10, 6e6) + 1)
    data["tvpp"] = flipped
    data["iapp"] = -flipped / (1 + flipped)
    with pytest.raises(measure.MeasureError):
        measure.stability(data)
    del data["tvpp"]
    with pytest.raises(measure.MeasureError):
        measure.stability(data)
