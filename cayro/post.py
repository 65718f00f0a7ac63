"""Figures of the channel-level benches

Run by signoff after each run of a deck, in the project's root, with the run's
folder in SIGNOFF_DIR. Prints 'name = value' lines; exits non-zero when the
waveforms do not give a figure.
"""
import os
import sys
from pathlib import Path

import numpy as np

from cayro import design
from cayro.measure import (channel_code, code_from_bits, code_is_valid, converter_error,
                           decision, first_crossing, ideal_code, incremental_gain, settling_time,
                           tail_amplitude, value_at, worst)
from cayro.strobes import check_strobes
from cayro.waveform import Waveforms, stimulus

BITS = [f"v(d{k})" for k in range(9, -1, -1)]
SAMPLE_LEAD = 20e-9
PREAMP_LEAD = 5e-9


def results(wave, vdd, release, toprst="v(xdut.xsar.toprst)", vout="v(xdut.vout)"):
    """Every conversion after release: hold instant, sampled VOUT, code and its time."""
    toprst, done = wave[toprst], wave["v(done)"]
    t = wave.t
    found = []
    after = release
    while True:
        try:
            hold = first_crossing(t, toprst, vdd / 2, rising=False, after=after)
        except ValueError:
            break
        ready = hold + design.RESULT_CYCLES_AFTER_HOLD * design.CLOCK_PERIOD
        read = ready + 0.5 * design.CLOCK_PERIOD
        if read > t[-1]:
            break
        if value_at(t, done, read) < vdd / 2:
            raise ValueError(f"DONE is low {read * 1e6:.2f} us after a conversion")
        code = code_from_bits([value_at(t, wave[bit], read) for bit in BITS], vdd)
        # Read VOUT just before the edge: the resets' own kick at the edge dies
        # within a few ns, long before the bottom plates leave VOUT
        sampled = value_at(t, wave[vout], hold - SAMPLE_LEAD)
        refs = [value_at(t, wave[name], hold) for name in ("v(vrefa)", "v(refp)", "v(refn)")]
        found.append({"hold": hold, "ready": ready, "code": code, "vout": sampled, "refs": refs})
        after = hold + design.CLOCK_PERIOD
    if not found:
        raise ValueError("no conversion finished after release")
    return found


def strobes(wave, vdd, release, name):
    """Fail unless every strobe lies in a window of short steps."""
    count, least = check_strobes(wave.t, wave[name], vdd, release)
    print(f"strobe check: {count} strobes, each in a window of short steps with at least "
          f"{least * 1e9:.1f} ns of it after the strobe")


def rails(wave, vdd, names):
    for name in names:
        v = wave[name]
        if v.min() < -0.1 or v.max() > vdd + 0.1:
            raise ValueError(f"{name} leaves the rails ({v.min():.3f} V to {v.max():.3f} V)")


def mean_supply_current(wave, start, stop):
    """Average current drawn from the supply source vsup between two instants."""
    window = (wave.t >= start) & (wave.t <= stop)
    if window.sum() < 10:
        raise ValueError("too few samples in the averaging window")
    return -np.trapezoid(wave["i(vsup)"][window], wave.t[window]) / (stop - start)


def channel(folder, vdd):
    wave = Waveforms(folder / "channel.txt")
    given = stimulus(folder / "run.log")
    rails(wave, vdd, ["v(xdut.vout)"])
    strobes(wave, vdd, given["t_release"], "v(xdut.xsar.cmpclk)")
    release = first_crossing(wave.t, wave["v(pd)"], vdd / 2, rising=False)
    first = results(wave, vdd, release)[0]
    vrefa, refp, refn = first["refs"]

    # Compare with the nominal channel
    sensor_current = (design.SBIAS - design.VREFA) / given["r_sensor_final"]
    expected = channel_code(sensor_current, int(given["za"]), design.UNIT_CURRENT,
                            design.FEEDBACK_RESISTANCE, design.VREFA, design.REFP, design.REFN)
    print(f"code = {first['code']}")
    print(f"code_ideal = {expected:.2f}")
    print(f"code_error_lsb = {abs(first['code'] - expected):.2f}")
    print(f"vout_sampled_mv = {first['vout'] * 1e3:.3f}")
    print(f"code_of_sampled_vout = {ideal_code(first['vout'], vrefa, refp, refn):.2f}")

    # Time to the first valid code
    if not code_is_valid(first["code"], first["vout"], vrefa, refp, refn):
        raise ValueError("the first code is not within 8 LSB of the sampled amplifier output")
    print(f"t_valid_us = {(first['ready'] - release) * 1e6:.3f}")

    # Average supply current while awake and converting
    current = mean_supply_current(wave, release, first["ready"])
    print(f"iactive_ua = {current * 1e6:.3f}")


def testmode(folder, vdd):
    wave = Waveforms(folder / "testmode.txt")
    given = stimulus(folder / "run.log")
    rails(wave, vdd, ["v(xdut.vout)"])
    strobes(wave, vdd, given["t_release"], "v(xdut.xsar.cmpclk)")
    release = first_crossing(wave.t, wave["v(pd)"], vdd / 2, rising=False)
    found = results(wave, vdd, release)

    # Take the conversion held before the ZeroAdj change and the next one after it
    before = [r for r in found if r["hold"] < given["t_change"]]
    after = [r for r in found if r["hold"] > given["t_change"]]
    if not before or not after:
        raise ValueError("the run does not hold one result before the change and one after it")
    low, high = before[0], after[0]
    # Offset of each code from its sampled VOUT, which the difference cancels
    offsets = []
    for name, result in (("low", low), ("high", high)):
        print(f"code_{name} = {result['code']}")
        print(f"vout_{name}_mv = {result['vout'] * 1e3:.3f}")
        offsets.append(result["code"] - ideal_code(result["vout"], *result["refs"]))
        print(f"adc_offset_{name}_lsb = {offsets[-1]:.2f}")
    print(f"adc_error_lsb = {worst(abs(offset) for offset in offsets):.2f}")
    print(f"code_diff = {high['code'] - low['code']}")
    print(f"vout_diff_mv = {(high['vout'] - low['vout']) * 1e3:.3f}")


def adc(folder, vdd):
    wave = Waveforms(folder / "adc.txt")
    given = stimulus(folder / "run.log")
    rails(wave, vdd, ["v(vout)", "v(xdut.top)", "v(xdut.xcomparator.inn)"])
    strobes(wave, vdd, given["t_release"], "v(xdut.cmpclk)")
    release = first_crossing(wave.t, wave["v(pd)"], vdd / 2, rising=False)
    found = results(wave, vdd, release, toprst="v(xdut.toprst)", vout="v(vout)")
    if len(found) != int(given["inputs"]):
        raise ValueError(f"{len(found)} conversions finished, the deck sets {int(given['inputs'])} inputs")

    # Judge every code against its own sampled input
    ideals = [ideal_code(r["vout"], *r["refs"]) for r in found]
    offset, error = converter_error([r["code"] for r in found], ideals)
    for number, (result, ideal) in enumerate(zip(found, ideals), start=1):
        print(f"input {number:2d}: {result['vout'] * 1e3:8.3f} mV, code {result['code']:4d}, "
              f"ideal {ideal:7.2f}, error {result['code'] - ideal:+6.2f}, "
              f"less offset {result['code'] - ideal - offset:+6.2f}")
    print(f"offset_lsb = {offset:.3f}")
    print(f"error_lsb = {error:.3f}")

    # Compare each history case after an input far below and far above
    if int(given["half"]) == 3:
        disagree = 0
        for below, above in ((1, 3), (5, 7), (9, 11), (13, 15)):
            codes = found[below]["code"], found[above]["code"]
            print(f"history input {below + 1} and {above + 1}: codes {codes[0]} and {codes[1]}")
            disagree += codes[0] != codes[1]
        print(f"history_disagree = {disagree}")


def wake(folder, vdd):
    wave = Waveforms(folder / "wake.txt")
    given = stimulus(folder / "run.log")
    release = first_crossing(wave.t, wave["v(pd)"], vdd / 2, rising=False)
    times = {}
    for step in ("up", "down"):
        name = f"v(vout_{step})"
        rails(wave, vdd, [name])
        times[step] = settling_time(wave.t, wave[name], 0.25e-3, release)
        print(f"t_settle_{step}_us = {times[step] * 1e6:.3f}")
    settled = worst(times.values())
    print(f"t_settle_us = {settled * 1e6:.3f}")

    # Slow tail of the DAC current on the test copy, whose VOUT hardly moves. It is
    # read from 25 us, or from t_settle_us where the amplifier itself settles later.
    rails(wave, vdd, ["v(vout_test)"])
    start = release + max(design.TAIL_FROM, settled)
    print(f"t_tail_from_us = {(start - release) * 1e6:.3f}")
    tail = tail_amplitude(wave.t, wave["v(vout_test)"], start)
    print(f"tail_mv = {tail * 1e3:.4f}")

    # Peak reference current while the follower holds SUM
    window = (wave.t >= release) & (wave.t <= release + given["t_reset_open"])
    peak = max(np.abs(wave[f"i(vvrefa_{step})"][window]).max() for step in ("up", "down"))
    print(f"ivrefa_peak_ua = {peak * 1e6:.3f}")


def powerdown(folder, vdd):
    wave = Waveforms(folder / "powerdown.txt")
    given = stimulus(folder / "run.log")
    current = mean_supply_current(wave, given["t_from"], given["t_to"])
    print(f"ipd_ua = {current * 1e6:.4f}")


def comparator(folder, vdd):
    given = stimulus(folder / "run.log")
    times, wrong, inputs = [], 0, {}
    for case, high in (("above", True), ("below", False)):
        wave = Waveforms(folder / f"comparator_{case}.txt")
        rails(wave, vdd, ["v(top)", "v(xdut.inn)"])

        # Check the full-scale decision that comes first
        first = first_crossing(wave.t, wave["v(clkc)"], vdd / 2, after=given["t_first"])
        pair = wave["v(xdut.outp)"], wave["v(xdut.outm)"]
        right, _ = decision(wave.t, wave["v(out)"], *pair, first, given["t_trial"], vdd, not high)
        if not right:
            raise ValueError(f"{case}: the full-scale decision before the trial is wrong")

        # Judge the decision 0.1 LSB from the trip point, read at the end of its strobe
        strobe = first_crossing(wave.t, wave["v(clkc)"], vdd / 2, after=given["t_trial"] + 10e-9)
        read = first_crossing(wave.t, wave["v(clkc)"], vdd / 2, rising=False, after=strobe)
        right, elapsed = decision(wave.t, wave["v(out)"], *pair, strobe, read, vdd, high)
        difference = value_at(wave.t, wave["v(top)"] - wave["v(xdut.inn)"], strobe)
        print(f"top_less_inn_{case}_uv = {difference * 1e6:.2f}")

        # Keep the settled input and preamplifier output just before the strobe
        before = strobe - PREAMP_LEAD
        inputs[case] = (value_at(wave.t, wave["v(xdut.pxn)"] - wave["v(xdut.pxp)"], before),
                        value_at(wave.t, wave["v(top)"] - wave["v(xdut.inn)"], before))
        print(f"right_{case} = {int(right)}")
        if right:
            print(f"t_decide_{case}_ns = {elapsed * 1e9:.2f}")
        else:
            print(f"{case}: no right decision held by the read, {(read - strobe) * 1e9:.0f} ns after the strobe")
            wrong += 1
            elapsed = read - strobe
        times.append(elapsed)
    print(f"wrong_decisions = {wrong}")
    print(f"t_decide_ns = {worst(times) * 1e9:.2f}")

    # The two trials lie either side of the trip point, so their difference gives the small-signal gain
    gain = incremental_gain(*inputs["above"], *inputs["below"])
    print(f"preamp_gain = {gain:.2f}")


BENCHES = {"channel": channel, "testmode": testmode, "adc": adc, "wake": wake,
           "powerdown": powerdown, "comparator": comparator}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m cayro.post {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        sys.exit("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        BENCHES[argv[1]](folder, vdd)
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
