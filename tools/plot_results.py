#!/usr/bin/env python3
"""Result plots

Draws the README's curves from the run folders that a signoff run leaves.

usage: plot_results.py RUN_FOLDER OUTPUT_FOLDER
(RUN_FOLDER is build/signoff/cayro/spec after `signoff run signoff/cayro.toml`)
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cayro.measure import first_crossing
from cayro.waveform import Waveforms

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def channel_plot(runs, output):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=90)
    for corner, vdd in CORNERS.items():
        wave = Waveforms(runs / "channel" / corner / "channel.txt")
        release = first_crossing(wave.t, wave["v(pd)"], vdd / 2, rising=False)
        time = (wave.t - release) * 1e6
        axes[0].plot(time, wave["v(xdut.vout)"] * 1e3, label=corner)
        axes[1].plot(time, wave["v(done)"] / vdd, label=corner)
    axes[0].set_ylabel("VOUT (mV)")
    axes[0].legend(fontsize=8)
    axes[0].set_title("Whole channel, sensor stepped to 80 kOhm, ZA 156\n(amplifier, CAPDAC and comparator extracted)", fontsize=9)
    axes[1].set_ylabel("DONE / VDD")
    axes[1].set_xlabel("time from PD release (us)")
    axes[1].set_xlim(-2, None)
    figure.tight_layout()
    figure.savefig(output / "channel_corners.png")
    print(f"wrote {output / 'channel_corners.png'}")


def wake_plot(runs, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=90)
    for corner, vdd in CORNERS.items():
        wave = Waveforms(runs / "wake" / corner / "wake.txt")
        release = first_crossing(wave.t, wave["v(pd)"], vdd / 2, rising=False)
        after = wave.t >= release
        for step, style in (("up", "-"), ("down", "--")):
            vout = wave[f"v(vout_{step})"][after]
            error = np.abs(vout - vout[-1]) * 1e3
            axis.semilogy((wave.t[after] - release) * 1e6, np.maximum(error, 1e-3), style,
                          label=f"{corner} {step}")
    axis.axhline(0.25, color="k", linewidth=0.8)
    axis.set_ylim(1e-2, 1e3)
    axis.set_xlabel("time from PD release (us)")
    axis.set_ylabel("|VOUT - final| (mV)")
    axis.set_title("Wake-up for a 250 nA step, 0.25 mV band (amplifier and CAPDAC extracted)", fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(output / "wake_corners.png")
    print(f"wrote {output / 'wake_corners.png'}")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs, output = Path(sys.argv[1]), Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    channel_plot(runs, output)
    wake_plot(runs, output)


if __name__ == "__main__":
    main()
