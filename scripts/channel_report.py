#!/usr/bin/env python3
"""Read-back pattern and output plot of one channel run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import halim_measure as measure  # noqa: E402


def load_wave(path):
    """wrdata columns come in (time, value) pairs, one pair per saved vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise measure.MeasureError(f"{path}: no waveform")
    return data[:, 0], data[:, 1]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: channel_report.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    folder, png = argv
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            samples = measure.parse_raw(handle.read())
        figures = measure.channel_figures(samples)
        time, out = load_wave(os.path.join(folder, "channel_wave.data"))
    except (OSError, ValueError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    vmid = samples["vmid_level"]
    print(f"trim code {figures['trim_code']} (offset before trim {figures['offset_before_mv']:+.1f} mV,"
          f" after {figures['offset_mv']:.1f} mV)")
    print("read-back pattern at gain 1:")
    print("  row  photodiode swing (V)  vmid - out (V)  gain")
    for pixel in (0, 1):
        swing = samples[f"pd{pixel}_start"] - samples[f"pd{pixel}_end"]
        drop = vmid - samples[f"out_read{pixel}"]
        print(f"  {pixel:3d}  {swing:20.3f}  {drop:14.3f}  {drop / swing:.3f}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    axes.plot(time * 1e6, out, linewidth=0.8)
    axes.axhline(vmid, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out (V)")
    axes.set_title("halim_channel at tt, pixel and amplifier extracted: trim, dark line, two-pixel frame",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
