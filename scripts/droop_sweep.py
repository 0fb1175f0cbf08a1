#!/usr/bin/env python3
"""Hold droop over temperature, process corner and hold time, as a table and two datasheet plots."""

import argparse
import csv
import math
import re
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plots import PlotError, check_extracted, printed, pyplot, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/halim.toml"
BENCH = "droop"
OUT = Path("build/droop-sweep")
TABLE = Path("doc/droop_sweep.md")
TEMPERATURE_PLOT = Path("doc/droop_temperature.png")
HOLD_PLOT = Path("doc/droop_hold_time.png")

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (0, 27, 50, 70)
HOLD_CORNER = "ff_hot"
HOLD_TEMPERATURE = 70
HOLDS_MS = (1, 3, 10)
HOLD_RS = 10  # ohm, the droop bench's hold_rs

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass(frozen=True)
class Point:
    corner: str
    supply: str
    temperature: float
    hold_ms: float
    boosted_uv: float
    unboosted_uv: float
    netlist: str


# SIGNOFF OUTPUT

def spice_number(text):
    """A SPICE number with an optional scale suffix (3m, 10.0, 1e-3)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise PlotError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def parse_where(where):
    """Corner and --at settings of one row of values.csv, such as 'tt hold=3m temp=0.0'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise PlotError(f"where {where!r} names no corner")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value or name in settings:
            raise PlotError(f"where {where!r} has a bad setting {word!r}")
        settings[name] = value
    return words[0], settings


def read_values(path):
    """Rows of the droop figure in signoff's values.csv, as (where, value in mV, netlist)."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}")
    if not rows or rows[0] != VALUES_HEADER:
        raise PlotError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    found = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_HEADER):
            raise PlotError(f"{path}: line {number} has {len(row)} fields")
        name, where, value, unit, netlist = row
        if name != BENCH:
            continue
        if unit != "mV":
            raise PlotError(f"{path}: line {number} is in {unit!r}, expected mV")
        try:
            value = float(value)
        except ValueError:
            raise PlotError(f"{path}: line {number} value {value!r} is not a number")
        if not math.isfinite(value):
            raise PlotError(f"{path}: line {number} value is not finite")
        found.append((where, value, netlist))
    if not found:
        raise PlotError(f"{path}: no {BENCH} row")
    return found


def run_header(folder):
    """Supply and temperature from the first line of a composed deck, and its hold time in ms."""
    try:
        text = (folder / "run.sp").read_text()
    except OSError as error:
        raise PlotError(f"{folder}/run.sp: {error.strerror}")
    match = re.match(r"\* run at \w+, ([\d.]+ V), (-?[\d.]+) C", text)
    if not match:
        raise PlotError(f"{folder}/run.sp: no corner on its first line")
    # signoff's parameter lines come before the deck's own, and ngspice keeps the first.
    hold = re.search(r"(?mi)^\.param\s+hold\s*=\s*([^\s;]+)", text)
    if not hold:
        raise PlotError(f"{folder}/run.sp: no hold parameter")
    return match[1], float(match[2]), spice_number(hold[1]) * 1e3


def read_point(spec, where, value_mv, netlist, schematic=True):
    corner, settings = parse_where(where)
    folder = spec / BENCH / where.replace(" ", "_").replace("=", "_")
    # signoff calls a run schematic while any cell in it is, and halim_bias
    # always is, so an extracted run is told by the pixel's netlist itself.
    if schematic and netlist != "schematic":
        raise PlotError(f"{folder}: run on the {netlist} netlist")
    if not schematic:
        try:
            check_extracted(folder, ["halim_pixel"])
        except OSError as error:
            raise PlotError(f"{folder}/cells.spice: {error.strerror}")
        netlist = "extracted layout"
    supply, temperature, hold_ms = run_header(folder)
    if "temp" in settings and not math.isclose(spice_number(settings["temp"]), temperature, abs_tol=1e-6):
        raise PlotError(f"{folder}: run at {temperature:g} C, values.csv says temp={settings['temp']}")
    if "hold" in settings and not math.isclose(spice_number(settings["hold"]) * 1e3, hold_ms, rel_tol=1e-9):
        raise PlotError(f"{folder}: hold of {hold_ms:g} ms, values.csv says hold={settings['hold']}")

    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise PlotError(f"{folder}/run.log: {error.strerror}")
    boosted = printed(log, "droop_uv")
    unboosted = printed(log, "droop_noboost_uv")
    if boosted < 0 or unboosted < 0:
        raise PlotError(f"{folder}: a droop is negative, the bench prints magnitudes")
    if not math.isclose(printed(log, "droop_mv"), value_mv, rel_tol=1e-5, abs_tol=1e-12):
        raise PlotError(f"{folder}: droop_mv differs from values.csv")
    if not math.isclose(boosted, value_mv * 1e3, rel_tol=1e-4, abs_tol=1e-9):
        raise PlotError(f"{folder}: droop_uv {boosted:g} does not match droop_mv {value_mv:g}")
    return Point(corner, supply, temperature, hold_ms, boosted, unboosted, netlist)


def read_run(out, schematic=True):
    """Every droop point of one signoff sim output folder."""
    spec = Path(out) / "spec"
    return [read_point(spec, *row, schematic=schematic) for row in read_values(spec / "values.csv")]


# SWEEPS

def temperature_grid(points, corners=CORNERS, temperatures=TEMPERATURES):
    """The 1 ms points as {(corner, temperature): point}, every pair exactly once."""
    grid = {}
    for point in points:
        if not math.isclose(point.hold_ms, 1.0):
            continue
        key = (point.corner, point.temperature)
        if key in grid:
            raise PlotError(f"two runs at {point.corner}, {point.temperature:g} C")
        grid[key] = point
    missing = [f"{corner} {temperature} C" for corner in corners for temperature in temperatures
               if (corner, temperature) not in grid]
    if missing:
        raise PlotError("no run at " + ", ".join(missing))
    return {(corner, temperature): grid[(corner, temperature)] for corner in corners for temperature in temperatures}


def hold_series(points, corner=HOLD_CORNER, temperature=HOLD_TEMPERATURE, holds=HOLDS_MS):
    """The points of one corner and temperature, one per hold time, in order of hold time."""
    series = {}
    for point in points:
        if point.corner != corner or not math.isclose(point.temperature, temperature):
            continue
        if point.hold_ms in series:
            raise PlotError(f"two runs with a {point.hold_ms:g} ms hold")
        series[point.hold_ms] = point
    missing = [f"{hold} ms" for hold in holds if hold not in series]
    if missing:
        raise PlotError(f"no run at {corner}, {temperature} C with a hold of " + ", ".join(missing))
    return [series[hold] for hold in holds]


def worst(points, field):
    """The point with the largest droop in field (boosted_uv or unboosted_uv)."""
    if not points:
        raise PlotError("no point to pick a worst from")
    return max(points, key=lambda point: getattr(point, field))


def netlist_of(points):
    netlists = {point.netlist for point in points}
    if len(netlists) != 1:
        raise PlotError("runs on different netlists: " + ", ".join(sorted(netlists)))
    return netlists.pop()


# TABLE AND PLOTS

def table(grid, series, hold_rs=None):
    points = list(grid.values()) + series
    netlist = netlist_of(points)
    boosted = worst(list(grid.values()), "boosted_uv")
    unboosted = worst(list(grid.values()), "unboosted_uv")
    if hold_rs:
        resistance = (f"with the kit's 55 mOhm in series with each hold capacitor raised to {hold_rs:g} Ohm "
                      "(the bench's hold_rs), which takes out a false droop of a few uV per ms")
    else:
        resistance = ("with the kit's hold capacitor as it is, so figures above 1 V of hold level carry up to "
                      "about 4 uV per ms of false droop (see the bench's hold_rs)")
    lines = [
        "Generated by `make droop-sweep` (scripts/droop_sweep.py) from the droop bench. Do not edit.",
        "",
        "# Hold droop over temperature, process and hold time",
        "",
        f"The droop bench ran on the halim_pixel {netlist}, {resistance}. A figure is the largest change "
        "of the dark, half-scale and full-scale hold nodes over the hold. Boosted holds have the plate at "
        "0.4 V, unboosted ones at 0 V. At 0 C most of each figure comes from the PSP model's fixed 1 fS "
        "between the sample switch's drain and source, not from leakage (design note \"Droop figures below "
        "5 uV were numerical\").",
        "",
        "## Temperature, 1 ms hold",
        "",
        "| corner | supply | temperature (C) | boosted (uV) | unboosted (uV) |",
        "|---|---|---|---|---|",
    ]
    for point in grid.values():
        lines.append(f"| {point.corner} | {point.supply} | {point.temperature:g} | {point.boosted_uv:.2f} | "
                     f"{point.unboosted_uv:.2f} |")
    lines += [
        "",
        f"The worst boosted hold droops {boosted.boosted_uv:.2f} uV ({boosted.corner}, {boosted.temperature:g} C), "
        f"the worst unboosted one {unboosted.unboosted_uv:.2f} uV ({unboosted.corner}, "
        f"{unboosted.temperature:g} C).",
        "",
        f"## Hold time at {series[0].corner}, {series[0].temperature:g} C",
        "",
        "| hold (ms) | boosted (uV) | unboosted (uV) |",
        "|---|---|---|",
    ]
    for point in series:
        lines.append(f"| {point.hold_ms:g} | {point.boosted_uv:.2f} | {point.unboosted_uv:.2f} |")
    return "\n".join(lines) + "\n"


def temperature_plot(grid, png):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = dict(zip(CORNERS, ("tab:green", "tab:blue", "tab:red")))
    for corner in dict.fromkeys(corner for corner, _ in grid):
        points = sorted((point for (name, _), point in grid.items() if name == corner),
                        key=lambda point: point.temperature)
        temperatures = [point.temperature for point in points]
        colour = colours.get(corner)
        axes.plot(temperatures, [point.boosted_uv for point in points], "o-", color=colour,
                  label=f"{corner}, boosted")
        axes.plot(temperatures, [point.unboosted_uv for point in points], "s--", color=colour,
                  label=f"{corner}, unboosted")
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("droop over 1 ms (uV)")
    axes.set_title(f"Hold droop against temperature, halim_pixel {netlist_of(list(grid.values()))}", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(linewidth=0.3, which="both")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def hold_plot(series, png):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    holds = [point.hold_ms for point in series]
    axes.plot(holds, [point.boosted_uv for point in series], "o-", color="tab:red", label="boosted")
    axes.plot(holds, [point.unboosted_uv for point in series], "s--", color="tab:red", label="unboosted")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks(holds, [f"{hold:g}" for hold in holds])
    axes.set_xlabel("hold time (ms)")
    axes.set_ylabel("droop (uV)")
    axes.set_title(f"Hold droop against hold time at {series[0].corner}, {series[0].temperature:g} C, "
                   f"halim_pixel {netlist_of(series)}", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(linewidth=0.3, which="both")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


# RUNS

def signoff_sim(out, corners, settings, schematic, hold_capacitor, jobs):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    if schematic:
        command += ["--schematic"]
    if schematic or hold_capacitor is not None:
        command += ["--at", f"hold_rs={HOLD_RS}"]
    if hold_capacitor is not None:
        command += ["--at", f"hold_capacitor={hold_capacitor}"]
    for name, values in settings.items():
        command += ["--at", f"{name}=" + ",".join(str(value) for value in values)]
    run(command, ROOT)
    return read_run(ROOT / out, schematic)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the signoff runs")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the pixel schematic, with hold_rs set, instead of its extracted layout")
    parser.add_argument("--hold-capacitor", type=int, metavar="N",
                        help="number of the cap_cmim instance in the extracted pixel, which sets hold_rs on it")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    arguments = parser.parse_args(argv)
    if arguments.schematic and arguments.hold_capacitor is not None:
        parser.error("--hold-capacitor names an instance of the extracted pixel, not of the schematic")
    corrected = arguments.schematic or arguments.hold_capacitor is not None

    started = clock.monotonic()
    try:
        temperature_points = signoff_sim(arguments.out / "temperature", CORNERS, {"temp": TEMPERATURES},
                                         arguments.schematic, arguments.hold_capacitor, arguments.jobs)
        hold_points = signoff_sim(arguments.out / "hold", [HOLD_CORNER],
                                  {"temp": [HOLD_TEMPERATURE], "hold": [f"{hold}m" for hold in HOLDS_MS]},
                                  arguments.schematic, arguments.hold_capacitor, arguments.jobs)
        grid = temperature_grid(temperature_points)
        series = hold_series(hold_points)
        text = table(grid, series, HOLD_RS if corrected else None)
        (ROOT / TABLE).write_text(text)
        temperature_plot(grid, ROOT / TEMPERATURE_PLOT)
        hold_plot(series, ROOT / HOLD_PLOT)
    except (OSError, PlotError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"wrote {TABLE}, {TEMPERATURE_PLOT} and {HOLD_PLOT} in {clock.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
