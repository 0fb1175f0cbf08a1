#!/usr/bin/env python3
"""Model records at every corner: a table of figures and the transfer and photon transfer curves."""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from characterise import load_parameters  # noqa: E402
from halim_model import GAINS, MODES, VMID, Channel  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
MODE_NAMES = {"standard": "standard", "lownoise": "low-noise"}
MODE_STYLES = {"standard": "-", "lownoise": "--"}
ROWS = [
    ("conversion gain at the photodiode", "uV/e-", lambda c: c.conversion_gain() * 1e6),
    ("photodiode capacitance", "fF", lambda c: c.pixel.pd_capacitance * 1e15),
    ("pixel gain, pd to column", "V/V", lambda c: c.pixel.signal_gain()),
    ("hold capacitance", "fF", lambda c: c.pixel.hold_capacitance * 1e15),
    ("hold leakage, boosted, worst level", "fA", lambda c: c.pixel.leakage["boosted"] * 1e15),
    ("hold leakage, not boosted, worst level", "fA", lambda c: c.pixel.leakage["flat"] * 1e15),
    ("droop from leakage over 1 ms, boosted", "uV", lambda c: c.pixel.droop("boosted") * 1e6),
    ("OTA open-loop gain at vmid", "dB", lambda c: 20 * np.log10(c.amplifier.open_loop())),
    ("settling of a 1 V step at gain 4 to 1 mV", "ns", lambda c: c.settle_time() * 1e9),
    ("trim step at gain 1", "mV", lambda c: c.trim_lsb() * 1e3),
    ("trim code of zero charge", "", lambda c: c.trim_zero_code()),
    ("trim code 0 to 63 in line, against the release", "", lambda c: c.trim_inline_ratio()),
    ("least hold capacitor from kT/C, 10 bits, 1 V", "fF", lambda c: c.hold_capacitor_for_ktc() * 1e15),
    ("least hold capacitor from kT/C at the hold span", "fF",
     lambda c: c.hold_capacitor_for_ktc(span=c.hold_span()) * 1e15),
    ("least hold capacitor from leakage, 5 mV in 1 ms", "fF", lambda c: c.hold_capacitor_for_leakage() * 1e15),
]
for _mode, _terms in (("standard", ("reset", "hold", "column", "amplifier")),
                      ("lownoise", ("reset", "hold", "rewrite", "column", "amplifier"))):
    for _term in _terms:
        ROWS.append((f"noise at the photodiode, gain 1, {MODE_NAMES[_mode]}: {_term}", "uV rms",
                     lambda c, t=_term, m=_mode: np.sqrt(c.noise_terms(1, m)[t]) * 1e6))
for _gain in GAINS:
    ROWS.append((f"gain {_gain}: pd to output, small signal", "V/V", lambda c, g=_gain: c.chain_gain(g)))
    for _mode in MODES:
        ROWS.append((f"gain {_gain}: read noise, {MODE_NAMES[_mode]}", "e- rms",
                     lambda c, g=_gain, m=_mode: c.read_noise_electrons(g, m)))
    ROWS.append((f"gain {_gain}: full well", "ke-", lambda c, g=_gain: c.full_well(g) * 1e-3))
    for _mode in MODES:
        ROWS.append((f"gain {_gain}: dynamic range, {MODE_NAMES[_mode]}", "dB",
                     lambda c, g=_gain, m=_mode: c.dynamic_range_db(g, m)))


def load(root, corners=CORNERS):
    channels = {}
    for corner in corners:
        path = os.path.join(root, f"model-{corner}", "spec", "model", corner, "parameters.json")
        if not os.path.exists(path):
            raise SystemExit(f"error: no model run at {corner} ({path})")
        channels[corner] = Channel(*load_parameters(path))
    return channels


def table(channels):
    corners = list(channels)
    lines = ["| figure | unit | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for name, unit, figure in ROWS:
        values = " | ".join(f"{figure(channels[corner]):.4g}" for corner in corners)
        lines.append(f"| {name} | {unit} | {values} |")
    return "\n".join(lines) + "\n"


def transfer_plot(channel, path):
    figure, axis = plt.subplots(figsize=(9, 5), dpi=100)
    for gain in GAINS:
        electrons, out = channel.transfer_curve(gain)
        axis.plot(electrons * 1e-3, VMID - out, label=f"gain {gain}")
    axis.set_xlabel("collected electrons (ke-)")
    axis.set_ylabel("vmid - out (V)")
    axis.set_title("Transfer curve at tt, model fed by extracted pixel and amplifier runs")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def photon_transfer_plot(channel, path):
    figure, axis = plt.subplots(figsize=(9, 5), dpi=100)
    handles = []
    for index, gain in enumerate(GAINS):
        color = f"C{index}"
        for mode in MODES:
            electrons, signal, noise = channel.photon_transfer(gain, mode)
            axis.loglog(signal * 1e3, noise * 1e3, color=color, linestyle=MODE_STYLES[mode])
        handles.append(Line2D([], [], color=color, label=f"gain {gain}"))
    for mode in MODES:
        handles.append(Line2D([], [], color="black", linestyle=MODE_STYLES[mode],
                              label=f"{MODE_NAMES[mode]} mode"))
    axis.set_xlabel("mean output signal (mV)")
    axis.set_ylabel("output noise (mV rms)")
    axis.set_title("Photon transfer curve at tt, model: read noise and shot noise in both read modes")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(handles=handles)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding model-CORNER runs of signoff sim")
    parser.add_argument("--table", required=True)
    parser.add_argument("--transfer", required=True)
    parser.add_argument("--ptc", required=True)
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS),
                        help="corners to tabulate, tt among them; every corner unless a trial")
    args = parser.parse_args(argv)
    if "tt" not in args.corners:
        parser.error("the curves are drawn at tt, so tt must be among the corners")
    channels = load(args.runs, args.corners)
    runs = "the five corners" if len(channels) == len(CORNERS) else ", ".join(channels)
    with open(args.table, "w") as handle:
        handle.write(f"Generated by model/report.py (make model-records) from the model runs at {runs};"
                     " do not edit.\n\n" + table(channels))
    transfer_plot(channels["tt"], args.transfer)
    photon_transfer_plot(channels["tt"], args.ptc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
