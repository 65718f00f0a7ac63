"""Measurement code against signals with known answers"""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cayro import design, post, strobes
from cayro.measure import (channel_code, code_from_bits, code_is_valid, converter_error, crossings,
                           decision, first_crossing, ideal_code, incremental_gain, settling_time,
                           tail_amplitude, value_at, worst)
from cayro.waveform import Waveforms, stimulus

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def exponential(tau, step, start=1e-6, stop=40e-6, points=40001):
    t = np.linspace(0, stop, points)
    v = np.where(t < start, 0.0, step * (1 - np.exp(-(t - start) / tau)))
    return t, v


@pytest.mark.parametrize("tau", [1.5e-6, 3e-6])
def test_settling_of_an_exponential(tau):
    t, v = exponential(tau, 0.44)
    expected = tau * math.log(0.44 / 0.25e-3)
    assert settling_time(t, v, 0.25e-3, 1e-6, final=0.44) == pytest.approx(expected, rel=1e-3)


def test_settling_tells_a_doubled_time_constant():
    fast = settling_time(*exponential(1.5e-6, 0.44), 0.25e-3, 1e-6, final=0.44)
    slow = settling_time(*exponential(3e-6, 0.44), 0.25e-3, 1e-6, final=0.44)
    assert slow / fast == pytest.approx(2.0, rel=1e-3)


def test_settling_of_a_falling_step():
    t, v = exponential(2e-6, -0.3)
    expected = 2e-6 * math.log(0.3 / 0.25e-3)
    assert settling_time(t, v, 0.25e-3, 1e-6, final=-0.3) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_from_start():
    t, v = exponential(1.5e-6, 0.44, start=5e-6)
    assert settling_time(t, v, 0.25e-3, 5e-6, final=0.44) == pytest.approx(
        1.5e-6 * math.log(0.44 / 0.25e-3), rel=1e-3)


def test_settling_of_a_ramp_is_its_length():
    t = np.linspace(0, 10e-6, 10001)
    v = np.clip((t - 1e-6) / 4e-6, 0, 1) * 0.5
    # The band is entered 0.25 mV before the ramp's end
    expected = 4e-6 * (1 - 0.25e-3 / 0.5)
    assert settling_time(t, v, 0.25e-3, 1e-6) == pytest.approx(expected, rel=1e-4)


def test_settling_sees_late_ringing():
    t, v = exponential(1e-6, 0.2)
    v = v + np.where((t > 20e-6) & (t < 21e-6), 1e-3, 0.0)
    assert settling_time(t, v, 0.25e-3, 1e-6, final=0.2) == pytest.approx(20e-6, abs=2e-9)


def test_unsettled_waveform_fails():
    t, v = exponential(30e-6, 0.44)
    with pytest.raises(ValueError):
        settling_time(t, v, 0.25e-3, 1e-6, final=0.44)


@pytest.mark.parametrize("broken", ["nan", "short", "backwards", "mismatch"])
def test_garbled_waveform_fails(broken):
    t, v = exponential(1e-6, 0.1)
    if broken == "nan":
        v[100] = np.nan
    elif broken == "short":
        t, v = t[:1], v[:1]
    elif broken == "backwards":
        t = t[::-1]
    else:
        v = v[:-5]
    with pytest.raises(ValueError):
        settling_time(t, v, 0.25e-3, 1e-6)


def test_tail_of_a_slow_exponential():
    # A fast step that has died out by 25 us, plus a 0.2 mV tail of 9 us
    t = np.linspace(0, 65e-6, 6501)
    fast = np.where(t < 5e-6, 0.0, -0.2 * np.exp(-(t - 5e-6) / 1e-6))
    slow = np.where(t < 5e-6, 0.0, -0.2e-3 * np.exp(-(t - 5e-6) / 9e-6))
    v = 0.6 + fast + slow
    expected = 0.2e-3 * (np.exp(-25 / 9) - np.exp(-60 / 9))
    assert tail_amplitude(t, v, 30e-6) == pytest.approx(expected, rel=1e-3)


def test_tail_reads_an_undershoot_after_the_start():
    # The error crosses zero and comes back as an undershoot of 0.3 mV at 40 us
    t = np.linspace(0, 60e-6, 601)
    v = 0.5 + 1e-3 * np.exp(-t / 2e-6) - 0.3e-3 * np.exp(-((t - 40e-6) / 5e-6) ** 2)
    assert tail_amplitude(t, v, 25e-6) == pytest.approx(0.3e-3, rel=1e-3)


def test_tail_interpolates_its_start():
    t = np.array([0.0, 10e-6, 20e-6, 30e-6])
    v = np.array([4e-3, 2e-3, 0.0, 0.0])
    # Halfway between the samples at 10 and 20 us the ramp stands at 1 mV
    assert tail_amplitude(t, v, 15e-6) == pytest.approx(1e-3)


@pytest.mark.parametrize("start", [-1e-6, 40e-6, 60e-6])
def test_tail_start_outside_the_waveform_fails(start):
    t, v = exponential(1e-6, 0.1)
    with pytest.raises(ValueError):
        tail_amplitude(t, v, start)


def test_crossing_directions_differ():
    t = np.linspace(0, 4, 4001)
    v = np.where(t < 1, 0.0, np.where(t < 3, 1.8, 0.0))
    assert first_crossing(t, v, 0.9, rising=True) == pytest.approx(1.0, abs=2e-3)
    assert first_crossing(t, v, 0.9, rising=False) == pytest.approx(3.0, abs=2e-3)
    with pytest.raises(ValueError):
        first_crossing(t, v, 0.9, rising=True, after=1.5)


def test_value_at_interpolates_a_ramp():
    t = np.linspace(0, 1, 11)
    assert value_at(t, 2 * t, 0.55) == pytest.approx(1.1)
    with pytest.raises(ValueError):
        value_at(t, 2 * t, 1.5)


def test_code_from_bits_msb_first():
    vdd = 1.8
    assert code_from_bits([vdd, 0, 0, 0, 0, 0, 0, 0, 0, 0], vdd) == 512
    assert code_from_bits([0, 0, 0, 0, 0, 0, 0, 0, 0, vdd], vdd) == 1
    assert code_from_bits([0, vdd, vdd, vdd, 0, 0, 0, 0, 0, 0], vdd) == 448


@pytest.mark.parametrize("levels", [[1.8, 0.9, 0], [], [1.8, float("nan")], [2.5, 0]])
def test_garbled_bits_fail(levels):
    with pytest.raises(ValueError):
        code_from_bits(levels, 1.8)


def test_ideal_code_ends_and_sign():
    assert ideal_code(0.6, 0.6, 0.85, 0.35) == pytest.approx(512)
    assert ideal_code(0.85, 0.6, 0.85, 0.35) == pytest.approx(1024)
    assert ideal_code(0.35, 0.6, 0.85, 0.35) == pytest.approx(0)
    assert ideal_code(0.6 - 31.25e-3, 0.6, 0.85, 0.35) == pytest.approx(448)
    with pytest.raises(ValueError):
        ideal_code(0.6, 0.6, 0.35, 0.85)


def test_channel_codes_of_the_benches():
    ideal = lambda current, za: channel_code(current, za, design.UNIT_CURRENT,
                                             design.FEEDBACK_RESISTANCE, 0.6, 0.85, 0.35)
    assert design.UNIT_CURRENT == pytest.approx(7.8125e-9)
    assert ideal(0.1 / 80e3, 156) == pytest.approx(448)
    assert ideal(1e-6, 128) == pytest.approx(512)
    assert ideal(1e-6, 144) - ideal(1e-6, 128) == pytest.approx(256)
    with pytest.raises(ValueError):
        ideal(1e-6, 256)


def test_validity_window_both_sides():
    vout = 0.6 - 31.25e-3
    assert code_is_valid(448, vout, 0.6, 0.85, 0.35)
    assert code_is_valid(456, vout, 0.6, 0.85, 0.35)
    assert code_is_valid(440, vout, 0.6, 0.85, 0.35)
    assert not code_is_valid(457, vout, 0.6, 0.85, 0.35)
    assert not code_is_valid(439, vout, 0.6, 0.85, 0.35)
    assert not code_is_valid(576, vout, 0.6, 0.85, 0.35)


@pytest.mark.parametrize("values", [[12.5, 17.0], [17.0, 12.5]])
def test_worst_in_either_order(values):
    assert worst(values) == 17.0
    assert worst(values, larger_is_worse=False) == 12.5


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [1.0, None]])
def test_worst_of_missing_fails(values):
    with pytest.raises((ValueError, TypeError)):
        worst(values)


def test_waveform_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) i(vsup)\n 0 1 -2e-6\n 1e-6 2 -3e-6\n 2e-6 3 -4e-6\n")
    wave = Waveforms(path)
    assert list(wave["V(A)"]) == [1, 2, 3]
    assert list(wave.t) == [0, 1e-6, 2e-6]
    with pytest.raises(KeyError):
        wave["v(b)"]


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-6 2 3\n 2e-6 3\n",
    " time v(a)\n 0 1\n 1e-6 two\n 2e-6 3\n",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-6 nan\n 2e-6 3\n",
])
def test_garbled_waveform_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        Waveforms(path)


def test_stimulus_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ngspice\nstimulus za 156\nstimulus t_release 5e-06\n")
    assert stimulus(path) == {"za": 156.0, "t_release": 5e-6}
    path.write_text("stimulus za\n")
    with pytest.raises(ValueError):
        stimulus(path)
    path.write_text("nothing here\n")
    with pytest.raises(ValueError):
        stimulus(path)


def test_converter_with_a_pure_offset():
    ideals = [31.5, 32.5, 511.5, 512.5]
    offset, error = converter_error([code + 0.25 for code in ideals], ideals)
    assert offset == pytest.approx(0.25)
    assert error == pytest.approx(0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_converter_worst_error_in_either_order(order):
    ideals = [255.5, 256.5, 767.5, 768.5][::order]
    codes = [255, 256, 768, 768][::order]
    offset, error = converter_error(codes, ideals)
    assert offset == pytest.approx(-0.25)
    assert error == pytest.approx(0.75)


@pytest.mark.parametrize("codes, ideals", [
    ([512, 513], [512.5]),
    ([512], [512.5]),
    ([512, float("nan")], [512.5, 513.5]),
    ([512, None], [512.5, 513.5]),
])
def test_converter_with_a_missing_or_garbled_input_fails(codes, ideals):
    with pytest.raises((ValueError, TypeError)):
        converter_error(codes, ideals)


def latch(resolve_ns, high, out_start, vdd=1.8):
    """A strobe at 100 ns whose latch pair splits at resolve_ns after it, read at 600 ns."""
    t = np.linspace(0, 700e-9, 7001)
    after = t >= (100 + resolve_ns) * 1e-9
    rising = np.where(after, vdd, 0.0)
    plus, minus = (rising, np.zeros_like(t)) if high else (np.zeros_like(t), rising)
    out = np.where(t < 100e-9, out_start, 0.0)
    out = np.where(after, vdd if high else 0.0, out)
    return t, out, plus, minus


@pytest.mark.parametrize("high", [True, False])
def test_decision_time_of_a_clean_decision(high):
    t, out, plus, minus = latch(40, high, out_start=0.0 if high else 1.8)
    right, elapsed = decision(t, out, plus, minus, 100e-9, 600e-9, 1.8, high)
    assert right
    assert elapsed == pytest.approx(40e-9, abs=0.2e-9)


def test_an_unresolved_strobe_is_wrong_even_where_the_output_looks_right():
    t = np.linspace(0, 700e-9, 7001)
    flat = np.full_like(t, 0.3)
    right, elapsed = decision(t, np.zeros_like(t), flat, flat, 100e-9, 600e-9, 1.8, False)
    assert not right and elapsed is None


def test_a_decision_of_the_wrong_sign_is_wrong():
    t, out, plus, minus = latch(40, high=False, out_start=1.8)
    right, _ = decision(t, out, plus, minus, 100e-9, 600e-9, 1.8, True)
    assert not right


def test_strobe_steps_file_matches_its_generator(tmp_path, monkeypatch):
    import tools.strobe_steps as generator
    committed = generator.TARGET.read_text()
    monkeypatch.setattr(generator, "TARGET", tmp_path / "strobe_steps.spice")
    generator.main()
    assert (tmp_path / "strobe_steps.spice").read_text() == committed


def test_design_agrees_with_the_rtl():
    cycles = strobes.sequencer_cycles()
    assert cycles == {"RELEASE_CYCLE": 6, "HOLD_CYCLE": 38, "REPEAT_CYCLES": 32,
                      "RESULT_CYCLES_AFTER_HOLD": 11}
    assert strobes.disagreements() == []


def test_rtl_without_a_parameter_fails():
    with pytest.raises(ValueError, match="HOLD_CYCLE"):
        strobes.sequencer_cycles(CASES / "sar_ctrl_without_hold_cycle.sv")


def test_design_that_disagrees_with_the_rtl_is_named(monkeypatch):
    monkeypatch.setattr(design, "REPEAT_CYCLES", 33)
    wrong = strobes.disagreements()
    assert len(wrong) == 1 and "REPEAT_CYCLES" in wrong[0]


def test_strobes_of_the_sequence():
    # Cycle 0 at 2.5 us, strobes on the falling edges of cycles 39 to 48
    starts = strobes.strobe_starts_ns()
    assert starts == [42000 + 1000 * k for k in range(10)]
    assert strobes.repeat_ns() == 32000
    for (start, end), strobe in zip(strobes.windows_ns(), starts):
        assert start == strobe - 2
        assert 2 * design.COMPARATOR_DECISION_NS + strobes.STROBE_DELAY_NS <= end - strobe
        assert end - strobe < 2 * design.COMPARATOR_DECISION_NS + strobes.STROBE_DELAY_NS + strobes.COARSE_SPACING_NS


def test_every_crossing_is_found():
    t = np.array([0, 1, 2, 3, 4, 5, 6.0])
    v = np.array([0, 1, 0, 1, 1, 0, 1.0])
    assert crossings(t, v, 0.5) == pytest.approx([0.5, 2.5, 5.5])
    assert crossings(t, v, 0.5, rising=False) == pytest.approx([1.5, 4.5])


RELEASE = 5e-6


def strobe_clock(delays_ns, conversions=2, vdd=1.8, extra_ns=()):
    """CMPCLK with each strobe rising delays_ns[k] after its CLK edge, as knots."""
    edges = []
    for conversion in range(conversions):
        for number, start in enumerate(strobes.strobe_starts_ns()):
            edges.append(conversion * strobes.repeat_ns() + start + delays_ns[number % len(delays_ns)])
    edges = sorted(edges + list(extra_ns))
    t, v = [0.0], [0.0]
    for edge in edges:
        for time, level in ((edge - 1, 0), (edge + 1, vdd), (edge + 100, vdd), (edge + 102, 0)):
            t.append(RELEASE + time * 1e-9)
            v.append(level)
    t.append(t[-1] + 1e-6)
    v.append(0.0)
    return np.array(t), np.array(v)


@pytest.fixture
def decision_130ns(monkeypatch):
    """A known decision time, 130.3 ns, so that each window runs 272 ns past its CLK edge."""
    monkeypatch.setattr(design, "COMPARATOR_DECISION_NS", 130.3)


def test_strobes_inside_their_windows_pass(decision_130ns):
    count, least = strobes.check_strobes(*strobe_clock([4]), 1.8, RELEASE)
    assert count == 20
    assert least == pytest.approx((272 - 4) * 1e-9, abs=1e-12)


@pytest.mark.parametrize("delays", [[4, 8], [8, 4]])
def test_least_window_in_either_order(delays, decision_130ns):
    _, least = strobes.check_strobes(*strobe_clock(delays), 1.8, RELEASE)
    assert least == pytest.approx((272 - 8) * 1e-9, abs=1e-12)


@pytest.mark.parametrize("extra", [42300, 20000, 42000 + 32000 - 100])
def test_a_strobe_outside_every_window_fails(extra):
    with pytest.raises(ValueError, match="outside"):
        strobes.check_strobes(*strobe_clock([4], extra_ns=[extra]), 1.8, RELEASE)


def test_a_strobe_just_before_its_window_fails(decision_130ns):
    with pytest.raises(ValueError, match="outside"):
        strobes.check_strobes(*strobe_clock([4, -3]), 1.8, RELEASE)
    strobes.check_strobes(*strobe_clock([4, -1]), 1.8, RELEASE)


def test_a_strobe_with_too_little_window_after_it_fails(decision_130ns):
    # 272 - 12 = 260 ns of window left, under twice the 130.3 ns decision time
    t, v = strobe_clock([12])
    with pytest.raises(ValueError, match="less than twice"):
        strobes.check_strobes(t, v, 1.8, RELEASE)
    strobes.check_strobes(*strobe_clock([10]), 1.8, RELEASE)


def test_strobes_of_a_release_half_a_cycle_off_fail():
    t, v = strobe_clock([4])
    with pytest.raises(ValueError):
        strobes.check_strobes(t, v, 1.8, RELEASE + 0.5e-6)


def test_a_clock_that_never_strobes_fails():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(ValueError, match="never rises"):
        strobes.check_strobes(t, np.zeros_like(t), 1.8, RELEASE)


def test_missing_cmpclk_column_fails():
    wave = Waveforms(CASES / "adc_without_cmpclk" / "adc.txt")
    with pytest.raises(KeyError):
        post.strobes(wave, 1.8, RELEASE, "v(xdut.cmpclk)")


def test_post_processing_without_cmpclk_exits_with_a_message():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "adc_without_cmpclk"), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, "-m", "cayro.post", "adc"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "v(xdut.cmpclk)" in run.stderr


def test_incremental_gain_known_answer_either_order():
    assert incremental_gain(0.020, 0.002, -0.010, -0.001) == pytest.approx(10.0)
    assert incremental_gain(-0.010, -0.001, 0.020, 0.002) == pytest.approx(10.0)
    assert incremental_gain(-0.020, 0.002, 0.010, -0.001) == pytest.approx(-10.0)


@pytest.mark.parametrize("points", [(1.0, 0.1, 0.5, 0.1), (1.0, math.nan, 0.5, 0.2),
                                    (1.0, 0.1, None, 0.2), (1.0, 0.1, 0.5, math.inf)])
def test_incremental_gain_refuses_bad_points(points):
    with pytest.raises((ValueError, TypeError)):
        incremental_gain(*points)
