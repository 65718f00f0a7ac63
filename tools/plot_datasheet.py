#!/usr/bin/env python3
"""Datasheet plots

Draws the datasheet's figures from the run folders of one signoff run.

usage: plot_datasheet.py RUN_FOLDER CROSSINGS_FOLDER OUTPUT_FOLDER
(RUN_FOLDER is build/signoff/cayro/spec after `signoff run signoff/cayro.toml`,
CROSSINGS_FOLDER build/crossings/spec after `make crossings`)

It also prints the active current of every corner and crossing as a table.
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cayro.measure import first_crossing
from cayro.post import mean_supply_current, results
from cayro.waveform import Waveforms
from tools.plot_results import CORNERS, wake_plot

CROSSINGS = {"ff_lv_hot_rclow": 1.62, "ss_lv_cold_rclow": 1.62, "ff_hv_hot_rchigh": 1.98,
             "ss_lv_hot_rchigh": 1.62, "ff_hv_cold_rclow": 1.98}

ADC_LINE = re.compile(r"input\s+\d+:\s+([-.\d]+) mV, code\s+(\d+), ideal\s+([-.\d]+), "
                      r"error\s+([-+.\d]+), less offset\s+([-+.\d]+)")


def figures(log):
    """The 'name = value' lines of a post or command log."""
    values = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+.\deE]+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def testmode_plot(runs, output):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=90)
    samples = sorted(runs.glob("testmode/tt_sample_*"), key=lambda p: int(p.name.split("_")[-1]))
    if not samples:
        raise SystemExit("no mismatch samples of the testmode bench")
    differences = [figures(folder / "post.log")["code_diff"] for folder in samples]
    mean, sigma = np.mean(differences), np.std(differences, ddof=1)
    print(f"test-mode difference over {len(differences)} samples: mean {mean:.2f}, sigma {sigma:.2f}, "
          f"mean -/+ 3 sigma {mean - 3 * sigma:.1f} to {mean + 3 * sigma:.1f}")
    for corner in CORNERS:
        values = figures(runs / "testmode" / corner / "post.log")
        axes[0].plot([128, 144], [values["code_low"], values["code_high"]], "o-", label=corner)
    axes[0].set_xlabel("ZeroAdj")
    axes[0].set_ylabel("code")
    axes[0].set_xticks([128, 144])
    axes[0].legend(fontsize=8)
    axes[0].set_title("Test mode at the corners", fontsize=9)
    axes[1].hist(differences, bins=np.arange(246.5, 266.5, 1.0), color="tab:gray")
    for edge in (248, 264):
        axes[1].axvline(edge, color="k", linewidth=0.8)
    axes[1].set_xlabel("code difference (LSB)")
    axes[1].set_ylabel("samples")
    axes[1].set_title(f"{len(differences)} mismatch samples, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "testmode_codes.png")
    print(f"wrote {output / 'testmode_codes.png'}")


def adc_plot(runs, output):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=90)
    for corner in CORNERS:
        lines = []
        for half in (1, 2):
            lines += (runs / "adc" / f"{corner}_half_{half}" / "post.log").read_text().splitlines()
        rows = [ADC_LINE.search(line) for line in lines]
        rows = np.array([[float(value) for value in match.groups()] for match in rows if match])
        if rows.size == 0:
            raise SystemExit(f"no converted inputs in the adc bench at {corner}")
        order = np.argsort(rows[:, 0])
        axes[0].plot(rows[order, 0], rows[order, 1], ".", label=corner)
        axes[1].plot(rows[order, 2], rows[order, 4], "o", markersize=3, label=corner)
    for level in (-0.5, 0.5):
        axes[1].axhline(level, color="k", linewidth=0.8)
    axes[0].set_ylabel("code")
    axes[0].set_xlabel("input (mV)")
    axes[0].legend(fontsize=8)
    axes[0].set_title("ADC alone, two halves of 17 stepped inputs (schematic)", fontsize=9)
    axes[1].set_xlabel("ideal code of the input")
    axes[1].set_ylabel("error less offset (LSB)")
    axes[0].xaxis.set_tick_params(labelbottom=True)
    figure.tight_layout()
    figure.savefig(output / "adc_transfer.png")
    print(f"wrote {output / 'adc_transfer.png'}")


def dnl_plot(runs, output):
    figure, axis = plt.subplots(figsize=(6.4, 2.8), dpi=90)
    for corner in CORNERS:
        worst = np.loadtxt(runs / "model_dnl" / corner / "dnl_worst.txt")
        axis.hist(worst, bins=60, histtype="step", label=f"{corner} ({worst.size} arrays)")
        axis.axvline(np.quantile(worst, 0.9987), linestyle="--", linewidth=0.8)
    axis.axvline(0.8, color="k", linewidth=1.0)
    axis.set_xlabel("worst |DNL| of an array (LSB)")
    axis.set_ylabel("arrays")
    axis.set_title("Split array in MIM mismatch, model (dashed: 99.87 %)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "dnl_spread.png")
    print(f"wrote {output / 'dnl_spread.png'}")


def active_current(folder, vdd):
    """Mean supply current from PD release to the first result of a testmode run."""
    wave = Waveforms(folder / "testmode.txt")
    release = first_crossing(wave.t, wave["v(pd)"], vdd / 2, rising=False)
    first = results(wave, vdd, release)[0]
    return mean_supply_current(wave, release, first["ready"])


def current_table(runs, crossings):
    print("| Corner | Active current, testmode bench (uA) |")
    print("|---|---|")
    for corner, vdd in list(CORNERS.items()):
        print(f"| {corner} | {active_current(runs / 'testmode' / corner, vdd) * 1e6:.2f} |")
    for corner, vdd in CROSSINGS.items():
        print(f"| {corner} | {active_current(crossings / 'testmode' / corner, vdd) * 1e6:.2f} |")


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    runs, crossings, output = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    output.mkdir(parents=True, exist_ok=True)
    current_table(runs, crossings)
    wake_plot(runs, output)
    testmode_plot(runs, output)
    adc_plot(runs, output)
    dnl_plot(runs, output)


if __name__ == "__main__":
    main()
