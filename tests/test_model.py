import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_farads():
    assert characterise.farads("2.5f") == pytest.approx(2.5e-15)
    assert characterise.farads("1p") == pytest.approx(1e-12)
    assert characterise.farads("3e-15") == pytest.approx(3e-15)
    with pytest.raises(characterise.BenchError):
        characterise.farads("2.5ff")


def test_feedback_wiring_of_the_top_level():
    # cwfxp FP INP and cwfxn FN INN, 2.5 fF each
    assert characterise.feedback_wiring() == pytest.approx(2.5e-15)


def sweep_file(path, levels, inputs):
    with open(path, "w") as handle:
        handle.write(" v-sweep level input\n")
        for index, (level, value) in enumerate(zip(levels, inputs)):
            handle.write(f" {index * 0.025:.6e} {level:.10e} {value:.10e}\n")


def loop_file(path, gain, loop):
    # a one-pole loop of the given dc gain: the voltage ratio carries it all and the current ratio is huge
    frequency = np.logspace(1, 9, 81)
    pole = loop / (1 + 1j * frequency / 1e3)
    tv, ia = pole, np.full_like(frequency, -(1 - 1e-9), dtype=complex)
    amplifier = gain / (1 + 1j * frequency / 1e3)
    with open(path, "w") as handle:
        handle.write(" frequency gain gain tv tv ia ia\n")
        for values in zip(frequency, amplifier, tv, ia):
            handle.write(f" {values[0]:.6e} " + " ".join(f"{v.real:.10e} {v.imag:.10e}" for v in values[1:]) + "\n")


def test_block_figures_known_answer(tmp_path):
    # a gain of 20000 at small levels that falls to 5000 at 1 V, and an offset of 50 uV
    levels = np.linspace(0, 1.0, 21)
    gain = 20000 - 15000 * levels**2
    inputs = 50e-6 + np.concatenate(([0.0], levels[1:] / gain[1:]))
    sweep_file(tmp_path / "rising.txt", levels, inputs)
    sweep_file(tmp_path / "falling.txt", -levels, 50e-6 - (inputs - 50e-6))
    loop_file(tmp_path / "loop.txt", 20000, 1500)
    block = characterise.block_figures(tmp_path)
    assert block["offset"] == pytest.approx(50e-6)
    assert block["beta"] == pytest.approx(0.075, rel=1e-3)
    assert block["gain_zero"] == pytest.approx(20000, rel=1e-3)
    outer = np.abs(block["levels"]) >= characterise.SECANT_FROM
    assert block["gains"][outer] == pytest.approx(20000 - 15000 * block["levels"][outer] ** 2, rel=1e-6)
    assert np.all(np.diff(block["levels"]) > 0)


def test_block_figures_refuse_a_broken_sweep(tmp_path):
    levels = np.linspace(0, 1.0, 21)
    inputs = 1e-4 * levels
    inputs[5] = inputs[3]
    sweep_file(tmp_path / "rising.txt", levels, inputs)
    sweep_file(tmp_path / "falling.txt", -levels, -1e-4 * levels)
    loop_file(tmp_path / "loop.txt", 20000, 1500)
    with pytest.raises(characterise.BenchError):
        characterise.block_figures(tmp_path)


def run_model(tmp_path, parameters):
    build = tmp_path / "transfer.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), os.path.join(ROOT, "model/stelric_model.sv"),
                    os.path.join(ROOT, "rtl/sequencer.sv"), os.path.join(ROOT, "model/host_phases.sv"),
                    os.path.join(ROOT, "model/transfer_tb.sv")], check=True)
    (tmp_path / "model.params").write_text(parameters)
    return subprocess.run(["vvp", "-n", str(build), f"+model_parameters={tmp_path / 'model.params'}", "+vdd=1.8"],
                          capture_output=True, text=True)


PARAMETERS = """vex 0.8
cf 5e-13
beta 0.08
tau 5e-8
offset 0
brdy_delay 2e-6
brdy_trip 1.55
bias_settle 1e-6
gain -1 1000
gain 1 1000
"""


def test_model_follows_its_equation(tmp_path):
    result = run_model(tmp_path, PARAMETERS)
    samples = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("sample ")]
    assert len(samples) == 21
    for capacitance, output in ((float(c) * 1e-15, float(v)) for c, v in samples):
        # v (1 + 1 / (A beta)) = 2 dC vex / cf, settled over 2.6 us against a time constant of 50 ns
        assert output == pytest.approx(2 * capacitance * 0.8 / 5e-13 / (1 + 1 / 80), abs=1e-9)


def test_model_refuses_a_missing_parameter(tmp_path):
    result = run_model(tmp_path, PARAMETERS.replace("bias_settle 1e-6\n", ""))
    assert "sample" not in result.stdout
    assert "parameters besides the gain levels" in result.stdout + result.stderr


def test_model_refuses_falling_gain_levels(tmp_path):
    result = run_model(tmp_path, PARAMETERS.replace("gain 1 1000", "gain -2 1000"))
    assert "sample" not in result.stdout


def block(levels, crossover=1.5e6):
    return {"levels": np.array(levels), "gains": np.full(len(levels), 20000.0), "gain_zero": 20000.0,
            "offset": 0.0, "beta": 0.075, "crossover": crossover}


def test_parameters_take_a_table_beyond_full_scale():
    # full-scale output 2 x 250 fF x 0.8 V / 500 fF = 0.8 V
    text = characterise.parameters(block([-0.85, 0, 0.85]), 500e-15, 2e-6, 1.55, 1e-6)
    values = dict(line.split()[:2] for line in text.splitlines() if not line.startswith("gain "))
    assert float(values["tau"]) == pytest.approx(1 / (2 * np.pi * 1.5e6), rel=1e-5)
    assert text.count("\ngain ") == 3


@pytest.mark.parametrize("levels", [[-0.75, 0, 0.85], [-0.85, 0, 0.75], [-0.8, 0, 0.8], [0.0]])
def test_parameters_refuse_a_table_short_of_full_scale(levels):
    with pytest.raises(characterise.BenchError, match="full-scale"):
        characterise.parameters(block(levels), 500e-15, 2e-6, 1.55, 1e-6)


@pytest.mark.parametrize("crossover", [-1.5e6, 0.0, float("nan"), float("inf")])
def test_parameters_refuse_a_time_constant_that_is_not_positive(crossover):
    with pytest.raises(characterise.BenchError, match="time constant"):
        characterise.parameters(block([-1, 0, 1], crossover), 500e-15, 2e-6, 1.55, 1e-6)


def bowed(gain):
    # 21 points over +-250 fF with a bow of 1 mV at the ends: the line through c^2 on a symmetric grid is its
    # mean, 0.3667 of the end value, so the ends are 0.6333 mV off, over a span of 2 x 250 fF x gain
    capacitance = np.linspace(-250e-15, 250e-15, 21)
    return capacitance, gain * capacitance + 1e-3 * (capacitance / 250e-15) ** 2


def test_inl_known_answer():
    capacitance, output = bowed(3.2e12)
    assert characterise.inl_pct(capacitance, output) == pytest.approx(0.6333e-3 / 1.6 * 100, rel=1e-3)


def test_inl_of_a_falling_transfer_is_positive():
    capacitance, output = bowed(-3.2e12)
    assert characterise.inl_pct(capacitance, output) == pytest.approx(0.6333e-3 / 1.6 * 100, rel=1e-3)


@pytest.mark.parametrize("gain", [0.0, float("nan")])
def test_inl_refuses_a_transfer_without_span(gain):
    capacitance, output = bowed(gain)
    with pytest.raises(characterise.BenchError):
        characterise.inl_pct(capacitance, output)


def test_conversion_error_at_both_polarities():
    # 2 x 200 fF x 0.8 V / 500 fF = 0.64 V, and -0.8 V at -250 fF
    assert characterise.conversion_error_pct(0.6368, 200e-15, 500e-15) == pytest.approx(-0.5)
    assert characterise.conversion_error_pct(-0.792, -250e-15, 500e-15) == pytest.approx(-1.0)
    assert characterise.conversion_error_pct(-0.808, -250e-15, 500e-15) == pytest.approx(1.0)


def test_conversion_error_refuses_a_missing_output():
    with pytest.raises(characterise.BenchError):
        characterise.conversion_error_pct(float("nan"), 200e-15, 500e-15)
    with pytest.raises(characterise.BenchError):
        characterise.conversion_error_pct(0.64, 0.0, 500e-15)


def test_error_gaps_are_model_less_transistor():
    gaps, worst = characterise.error_gaps({200e-15: -0.55, -250e-15: -0.60}, {200e-15: -0.53, -250e-15: -0.68})
    assert gaps[200e-15] == pytest.approx(-0.02)
    assert gaps[-250e-15] == pytest.approx(0.08)
    assert worst == pytest.approx(0.08)


def test_error_gaps_pick_the_worst_in_either_order():
    first = characterise.error_gaps({1: 0.05, 2: -0.09}, {1: 0.0, 2: 0.0})[1]
    second = characterise.error_gaps({1: -0.09, 2: 0.05}, {1: 0.0, 2: 0.0})[1]
    assert first == pytest.approx(-0.09)
    assert second == pytest.approx(-0.09)


def test_error_gaps_refuse_a_missing_point():
    with pytest.raises(characterise.BenchError):
        characterise.error_gaps({1: 0.05, 2: -0.09}, {1: 0.0})
    with pytest.raises(characterise.BenchError):
        characterise.error_gaps({}, {})
    with pytest.raises(characterise.BenchError):
        characterise.error_gaps({1: float("nan")}, {1: 0.0})
