"""Model benches: split-array DNL and agreement with the transistors

Run by signoff as command benches, from the project's root, with the corner's
header in SIGNOFF_HEADER, the cells in SIGNOFF_NETLIST and a run folder in
SIGNOFF_DIR. Each prints 'name = value' lines and exits non-zero when a
simulation or a reading fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cayro import design, kit, model
from cayro.measure import first_crossing, ideal_code
from cayro.post import results
from cayro.waveform import Waveforms, stimulus

ROOT = Path(__file__).resolve().parent.parent
ARRAYS = 10_000
SEED = 20261
# The noise row's temperature; the deck's operating point is also sound there
NOISE_TEMP = 125
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
ERROR_LINE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|\btimestep too small", re.I)


def environment(*names):
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def assemble(deck, folder, header, netlist):
    """Write a runnable copy of a project deck with the corner's models and cells."""
    lines = (ROOT / deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {ROOT / words[1]}"
        body.append(line.replace("$ROOT", str(ROOT)))
    path = folder / Path(deck).name
    path.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")
    return path


def simulate(deck, folder, header, netlist):
    """Run one deck in ngspice; any error line or a non-zero exit fails."""
    path = assemble(deck, folder, header, netlist)
    log = path.with_suffix(".log")
    print(f"running {deck}", flush=True)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.search(line)]
    if status != 0 or errors:
        raise RuntimeError(f"{deck}: ngspice exit {status}" + (f", {errors[0].strip()}" if errors else ""))
    return log


def printed(log, name):
    """A 'name = value' line that a deck printed."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+.\deE]+)\s*$", log.read_text(), re.M)
    if len(values) != 1:
        raise ValueError(f"{log.name}: {len(values)} lines give {name}")
    return float(values[0])


def at_temperature(header, folder, temperature):
    """Copy of a header with its temperature replaced."""
    text = Path(header).read_text()
    if len(re.findall(r"^\.temp\s", text, re.M)) != 1:
        raise ValueError(f"{header}: no single .temp line")
    path = folder / f"header_{temperature:g}c.spice"
    path.write_text(re.sub(r"^\.temp\s.*$", f".temp {temperature:g}", text, flags=re.M))
    return path


def array_of(header, netlist):
    return model.read_array(kit.capacitors(netlist), kit.mim_data(header))


# Split-array DNL

def dnl_bench():
    header, netlist = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    netlist_array = array_of(header, netlist)
    array = netlist_array.array()
    nominal = model.worst(model.dnl(array.levels()))
    print(f"drawing {ARRAYS} arrays, seed {SEED}", flush=True)
    spread, worst_per_array = model.dnl_spread(netlist_array, ARRAYS, SEED)
    folder = Path(environment("SIGNOFF_DIR")[0])
    np.savetxt(folder / "dnl_worst.txt", worst_per_array, fmt="%.5f", header="worst |DNL| of each array, LSB")
    unit = array.msb.mean()
    print(f"unit_ff = {unit * 1e15:.3f}")
    print(f"unit_sigma_pct = {netlist_array.sigmas.max() * 100:.4f}")
    print(f"bridge_units = {float(array.bridge / unit):.4f}")
    print(f"lsb_stray_ff = {array.lsb_stray * 1e15:.2f}")
    print(f"dnl_nominal_lsb = {float(nominal):.4f}")
    print(f"dnl_median_lsb = {float(np.median(worst_per_array)):.4f}")
    print(f"dnl_3sigma_lsb = {spread:.4f}")


# Agreement with the whole channel

def settling_fit(t, v, start, low=0.5e-3, high=20e-3):
    """Time constant of the tail v(t) -> final, from log|error| against time."""
    final = v[t >= t[-1] - 1e-6].mean()
    error = np.abs(v - final)
    window = (t >= start) & (error > low) & (error < high)
    if window.sum() < 5:
        raise ValueError("too few samples on the settling tail to fit a time constant")
    slope = np.polyfit(t[window], np.log(error[window]), 1)[0]
    if slope >= 0:
        raise ValueError("the settling tail does not decay")
    return -1.0 / slope


def front_end(folder, log, vdd):
    wave = Waveforms(folder / "frontend.txt")
    given = stimulus(log)
    release = first_crossing(wave.t, wave["v(pd)"], vdd / 2, rising=False)
    settle_end = wave.t >= wave.t[-1] - 1e-6
    final = {path: wave[f"v(vout_{path})"][settle_end].mean() for path in "abc"}
    current = {path: (design.SBIAS - design.VREFA) / given[f"r_{path}"] for path in "abc"}

    # Solve V = VREFA + V0 - Rt (Is - ZA Iu) through the three paths
    rows = [[1.0, -current[p], given[f"za_{p}"]] for p in "abc"]
    offset, transresistance, rt_iu = np.linalg.solve(rows, [final[p] - design.VREFA for p in "abc"])
    tau = settling_fit(wave.t, wave["v(vout_a)"], release + given["t_reset_open"])
    return model.FrontEnd(transresistance, rt_iu / transresistance, offset, tau)


def vout_difference(model_vout, transistor_vout):
    """Model's VOUT less the transistors' VOUT at the hold, in mV, and its magnitude."""
    for name, value in (("model", model_vout), ("transistor", transistor_vout)):
        number = isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)
        if not number or not np.isfinite(value):
            raise ValueError(f"the {name} VOUT is missing or not a number ({value!r})")
    # Round to the printed digits, so that a tie never prints as -0.0000
    difference = round((float(model_vout) - float(transistor_vout)) * 1e3, 4) + 0.0
    return difference, abs(difference)


def agree_bench():
    header, netlist, folder = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    folder = Path(folder)
    vdd = float(environment("SIGNOFF_VDD")[0])
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Block runs
    front = front_end(folder, simulate("benches/model/frontend.sp", folder, header, netlist), vdd)
    comparator_log = simulate("benches/model/comparator.sp", folder, header, netlist)
    comparator_offset = stimulus(comparator_log)["top_minus_inn"]
    noise_log = simulate("benches/noise.sp", folder, at_temperature(header, folder, NOISE_TEMP), netlist)
    if printed(noise_log, "op_in_rails") != 1:
        raise ValueError("the noise deck's operating point leaves the rails")
    noise_rms = printed(noise_log, "vout_rms_mv") * 1e-3
    channel_model = model.Channel(front, array_of(header, netlist).array(), comparator_offset, noise_rms)
    print(f"transresistance_mohm = {front.transresistance * 1e-6:.5f}")
    print(f"unit_current_na = {front.unit_current * 1e9:.4f}")
    print(f"vout_offset_mv = {front.offset * 1e3:.3f}")
    print(f"time_constant_us = {front.time_constant * 1e6:.3f}")
    print(f"comparator_offset_mv = {comparator_offset * 1e3:.4f}")
    print(f"noise_125c_lsb = {channel_model.noise_lsb():.3f}")

    # Model's first code for the channel bench's stimulus
    channel_log = simulate("benches/channel.sp", folder, header, netlist)
    given = stimulus(channel_log)
    sensor_current = (design.SBIAS - design.VREFA) / given["r_sensor_final"]
    predicted, vout_model = channel_model.first_code(sensor_current, int(given["za"]))

    # The same on transistors
    wave = Waveforms(folder / "channel.txt")
    release = first_crossing(wave.t, wave["v(pd)"], vdd / 2, rising=False)
    first = results(wave, vdd, release)[0]
    difference, error = vout_difference(vout_model, first.get("vout"))
    print(f"vout_model_mv = {vout_model * 1e3:.3f}")
    print(f"code_model = {predicted}")
    print(f"vout_transistor_mv = {first['vout'] * 1e3:.3f}")
    print(f"vout_difference_mv = {difference:.4f}")
    print(f"vout_error_mv = {error:.4f}")
    print(f"code_of_vout_model = {ideal_code(vout_model, design.VREFA, design.REFP, design.REFN):.2f}")
    print(f"code_transistor = {first['code']}")
    print(f"code_error_lsb = {abs(predicted - first['code'])}")


BENCHES = {"dnl": dnl_bench, "agree": agree_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m cayro.model_bench {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[1]]()
    except (ValueError, KeyError, OSError, RuntimeError, np.linalg.LinAlgError) as error:
        sys.exit(f"model_bench {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
