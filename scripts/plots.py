#!/usr/bin/env python3
"""Datasheet plots of the hold droop and the settling step, from the sign-off benches."""

import argparse
import math
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/halim.toml"
OUT = Path("build/plots")

HOLD_START = 20e-6     # hold window of the droop bench
HOLD_END = 1020e-6
SETTLE_FROM = 2.2e-6   # settling search and final value of the settle bench
SETTLE_FINAL = 3.15e-6
LINE_SETTLE_FROM = 3.55e-6   # the same with reselect = 1, as the line reads
LINE_SETTLE_FINAL = 4.5e-6
SETTLE_BAND = 1e-3

LEVELS = ("dark", "mid", "full")
BOOSTED = [f"v(x{level}.hold)" for level in LEVELS]
FLAT = [f"v(xflat_{level}.hold)" for level in LEVELS]
SETTLE_VECTORS = ["v(out)", "v(phi_col)", "v(vdd)"]

# The waveform must give the bench's own figures again within these.
DROOP_TOLERANCE_MV = 0.01
SETTLE_TOLERANCE_NS = 1.0


class PlotError(Exception):
    pass


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by vector name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}")
    if not lines:
        raise PlotError(f"{path}: empty")
    header = [word.lower() for word in lines[0]]
    expected = ["time"] + [name.lower() for name in names]
    if header != expected:
        raise PlotError(f"{path}: columns {' '.join(header)}, expected {' '.join(expected)}")
    if len(lines) < 3:
        raise PlotError(f"{path}: fewer than two time points")

    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(expected):
            raise PlotError(f"{path}: line {number} has {len(words)} columns, expected {len(expected)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path}: line {number} is not numeric")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(["time"] + list(names))}


# MEASURES

def check_wave(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise PlotError("waveform and time must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise PlotError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise PlotError("time does not increase")
    return time, wave


def value_at(time, wave, at):
    """Linear interpolation, as ngspice's meas find ... at does."""
    time, wave = check_wave(time, wave)
    if not time[0] <= at <= time[-1]:
        raise PlotError(f"{at:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, wave))


def hold_change(time, hold, start=HOLD_START):
    """Signed change of a hold node from its value at start, in V."""
    time, hold = check_wave(time, hold)
    return hold - value_at(time, hold, start)


def droop_mv(time, holds, start=HOLD_START, end=HOLD_END):
    """Largest change over the window among the hold nodes, as a magnitude in mV."""
    if not holds:
        raise PlotError("no hold node")
    if end <= start:
        raise PlotError("hold window ends before it starts")
    changes = [value_at(time, hold, end) - value_at(time, hold, start) for hold in holds]
    return 1e3 * max(abs(change) for change in changes)


def rising_edge(time, wave, level):
    """First upward crossing of level, interpolated."""
    time, wave = check_wave(time, wave)
    below = wave < level
    crossings = np.flatnonzero(below[:-1] & ~below[1:])
    if crossings.size == 0:
        raise PlotError(f"no rising crossing of {level:g}")
    index = crossings[0]
    return float(time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index]))


def settle_ns(time, out, phi_col, vdd, after=SETTLE_FROM, final_at=SETTLE_FINAL, band=SETTLE_BAND):
    """Time from phi_col rising through half of vdd until out stays within band of its value at final_at."""
    time, out = check_wave(time, out)
    time, phi_col = check_wave(time, phi_col)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    if not np.all(vdd > 0):
        raise PlotError("vdd must be positive")
    edge = rising_edge(time, phi_col / vdd, 0.5)

    final = value_at(time, out, final_at)
    error = np.abs(out - final)
    window = time >= after
    if not np.any(window):
        raise PlotError(f"no time point after {after:g} s")
    if error[-1] > band:
        raise PlotError("the output ends outside the band")
    outside = np.flatnonzero(window & (error > band))
    if outside.size == 0:
        raise PlotError("the output never leaves the band")

    index = outside[-1]
    last = time[index] + (error[index] - band) * (time[index + 1] - time[index]) / (error[index] - error[index + 1])
    return float((last - edge) * 1e9)


# RUNS

def run(command, cwd, log=None, env=None):
    started = clock.monotonic()
    print("$ " + " ".join(str(word) for word in command), flush=True)
    if log is None:
        done = subprocess.run(command, cwd=cwd, env=env)
    else:
        with open(log, "w") as handle:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    seconds = clock.monotonic() - started
    print(f"  {seconds:.1f} s, exit code {done.returncode}", flush=True)
    if done.returncode != 0:
        raise PlotError(f"{command[0]} failed with exit code {done.returncode}" + (f", see {log}" if log else ""))
    return seconds


def signoff_sim(bench, corner, at=()):
    out = OUT / f"{bench}-{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    run(command, ROOT)
    folders = sorted(path.parent for path in (ROOT / out / "spec" / bench).glob("*/run.sp"))
    if len(folders) != 1:
        raise PlotError(f"{out}: expected one run folder of {bench}, found {len(folders)}")
    return ROOT / out, folders[0]


def check_extracted(folder, cells):
    """The title says these cells are extracted, so their netlists must come from Magic."""
    text = (folder / "cells.spice").read_text()
    for cell in cells:
        if f"* {cell}, extracted by Magic" not in text:
            raise PlotError(f"{folder}: {cell} is not the extracted netlist")


def corner_label(folder):
    first = (folder / "run.sp").read_text().split("\n", 1)[0]
    match = re.match(r"\* run at (\w+), ([\d.]+ V), (-?\d+ C)", first)
    if not match:
        raise PlotError(f"{folder}/run.sp: no corner on its first line")
    return f"{match[1]}, {match[2]}, {match[3]}"


def with_wrdata(deck, data, vectors):
    """The deck with a wrdata line for vectors added right after its one tran."""
    lines = deck.split("\n")
    try:
        control = lines.index(".control")
        end = lines.index(".endc", control)
    except ValueError:
        raise PlotError("deck has no .control block")
    trans = [number for number in range(control, end) if re.match(r"tran\s", lines[number])]
    if len(trans) != 1:
        raise PlotError(f"deck has {len(trans)} tran lines in its .control block, expected one")
    added = ["set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(vectors)]
    return "\n".join(lines[:trans[0] + 1] + added + lines[trans[0] + 1:])


def printed(text, name):
    """Last value a deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise PlotError(f"{name} was not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise PlotError(f"{name} printed as {found[-1]!r}")
    if not math.isfinite(value):
        raise PlotError(f"{name} printed as {found[-1]!r}")
    return value


def rerun(out, folder, bench, vectors, figures):
    """Run the bench's composed deck again with a wrdata line, and return its waveform and figures."""
    data = f"{bench}_wave.data"
    deck = folder / "plots.sp"
    log = folder / "plots.log"
    deck.write_text(with_wrdata((folder / "run.sp").read_text(), data, vectors))
    (folder / data).unlink(missing_ok=True)

    # ngspice needs the kit's OSDI models from the .spiceinit that signoff
    # writes. It lies in the run folder or in the output's spice folder.
    env = dict(os.environ)
    if not (folder / ".spiceinit").is_file():
        init = out / "spice"
        if not (init / ".spiceinit").is_file():
            raise PlotError(f"{out}: no .spiceinit for ngspice")
        env["SPICE_USERINIT_DIR"] = str(init)
    env["PDK"] = "ihp-sg13g2"
    run(["ngspice", "-b", deck.name], folder, log=log, env=env)

    bench_text = (folder / "run.log").read_text()
    copy_text = log.read_text()
    values = {}
    for name in figures:
        values[name] = (printed(bench_text, name), printed(copy_text, name))
        if not math.isclose(*values[name], rel_tol=1e-4, abs_tol=1e-9):
            raise PlotError(f"{name}: {values[name][0]:g} from the bench, {values[name][1]:g} from the copy")
    return read_wrdata(folder / data, vectors), values


def agree(name, bench, wave, tolerance, unit):
    print(f"  {name}: bench {bench:.4g} {unit}, waveform {wave:.4g} {unit}")
    if abs(bench - wave) > tolerance:
        raise PlotError(f"{name} from the waveform differs from the bench's by more than {tolerance:g} {unit}")


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def droop_plot(png, corner="ff_hot"):
    out, folder = signoff_sim("droop", corner)
    check_extracted(folder, ["halim_pixel"])
    waves, values = rerun(out, folder, "droop", BOOSTED + FLAT, ["droop_mv", "droop_noboost_mv"])

    time = waves["time"]
    print(f"droop at {corner}:")
    agree("droop_mv", values["droop_mv"][0], droop_mv(time, [waves[name] for name in BOOSTED]), DROOP_TOLERANCE_MV, "mV")
    agree("droop_noboost_mv", values["droop_noboost_mv"][0], droop_mv(time, [waves[name] for name in FLAT]),
          DROOP_TOLERANCE_MV, "mV")

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(9, 5), dpi=100)
    window = (time >= HOLD_START) & (time <= HOLD_END)
    colours = dict(zip(LEVELS, ("tab:blue", "tab:orange", "tab:green")))
    for names, style, label in ((BOOSTED, "-", "boosted"), (FLAT, "--", "no boost")):
        for level, name in zip(LEVELS, names):
            change = hold_change(time, waves[name])
            start = value_at(time, waves[name], HOLD_START)
            axes.plot(time[window] * 1e3, change[window] * 1e3, style, color=colours[level], linewidth=1.2,
                      label=f"{level}, {label} (hold at {start:.3f} V)")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("hold node change from 20 us (mV)")
    axes.set_title(f"Hold droop at {corner} ({corner_label(folder)}), halim_pixel extracted", fontsize=10)
    axes.legend(fontsize=8, ncol=2)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"wrote {png}")


def settle_plot(png, corners=("ss_cold", "tt")):
    runs = []
    for corner in corners:
        out, folder = signoff_sim("settle", corner, at=["reselect=1"])
        check_extracted(folder, ["halim_pixel", "halim_cdsamp"])
        waves, values = rerun(out, folder, "settle", SETTLE_VECTORS, ["settle_ns"])
        time, output = waves["time"], waves["v(out)"]
        edge = rising_edge(time, waves["v(phi_col)"] / waves["v(vdd)"], 0.5)
        settled = settle_ns(time, output, waves["v(phi_col)"], waves["v(vdd)"],
                            after=LINE_SETTLE_FROM, final_at=LINE_SETTLE_FINAL)
        print(f"settle at {corner}:")
        agree("settle_ns", values["settle_ns"][0], settled, SETTLE_TOLERANCE_NS, "ns")
        runs.append((corner, corner_label(folder), time, output, edge, settled))

    plt = pyplot()
    figure, (step, error) = plt.subplots(2, 1, figsize=(9, 5), dpi=100, sharex=True)
    for (corner, label, time, output, edge, settled), colour in zip(runs, ("tab:red", "tab:blue")):
        since = (time - edge) * 1e9
        final = value_at(time, output, LINE_SETTLE_FINAL)
        step.plot(since, output, color=colour, linewidth=1.2, label=f"{corner} ({label})")
        error.plot(since, (output - final) * 1e3, color=colour, linewidth=1.2,
                   label=f"{corner}, within 1 mV after {settled:.0f} ns")
        error.axvline(settled, color=colour, linewidth=0.8, linestyle=":")
    error.axhspan(-SETTLE_BAND * 1e3, SETTLE_BAND * 1e3, color="grey", alpha=0.2, linewidth=0)
    error.set_ylim(-5, 5)
    step.set_xlim(-100, 1000)
    step.set_ylabel("out (V)")
    error.set_ylabel("out - final (mV)")
    error.set_xlabel("time after phi_col rises (ns)")
    step.legend(fontsize=8)
    error.legend(fontsize=8, loc="upper right")
    for axes in (step, error):
        axes.grid(linewidth=0.3)
    step.set_title(f"1 V output step at gain 4 with the row selected 0.3 us before phi_col, {' and '.join(corners)}, "
                   "halim_cdsamp and halim_pixel extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"wrote {png}")


PLOTS = {"droop": (droop_plot, "doc/droop_time.png"), "settle": (settle_plot, "doc/settle_step.png")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help="droop, settle or both (default)")
    arguments = parser.parse_args(argv)
    unknown = sorted(set(arguments.plots) - set(PLOTS))
    if unknown:
        parser.error("unknown plot " + ", ".join(unknown))
    os.chdir(ROOT)
    for name in arguments.plots or PLOTS:
        function, png = PLOTS[name]
        started = clock.monotonic()
        try:
            function(png)
        except (OSError, PlotError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {clock.monotonic() - started:.1f} s in all", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
