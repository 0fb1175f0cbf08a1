#!/usr/bin/env python3
"""Settling and dark offset at gains 1, 2, 4 and 8 in both read modes, corner by corner."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(__file__))
import halim_measure as measure  # noqa: E402

GAINS = (1, 2, 4, 8)
MODES = ("standard", "low-noise")
SETTLE_BENCH = "gain_settle"
OFFSET_BENCHES = {"gain_offset": "standard", "gain_offset_lownoise": "low-noise"}
SETTLE_FIGURES = ("settle_ns", "out_step_v")

RUN = re.compile(r"^(?P<corner>\w+?)_gain_code_(?P<code>\d+)(?:\.0)?(?:_lownoise_(?P<lownoise>\d+)(?:\.0)?)?"
                 r"(?:_reselect_(?P<reselect>\d+)(?:\.0)?)?$")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|\bfailed!", re.I)


def run_key(name, with_mode):
    """(corner, gain) from a run folder's name, and the mode where the settle deck set it.
    The settle runs must read the row as the line does (reselect 1)."""
    match = RUN.match(name)
    if not match or bool(match["lownoise"]) != with_mode or bool(match["reselect"]) != with_mode:
        raise measure.MeasureError(f"unexpected run folder {name}")
    if with_mode and match["reselect"] != "1":
        raise measure.MeasureError(f"run folder {name}: the settle run must reselect the row as the line does")
    code = int(match["code"])
    if code >= len(GAINS):
        raise measure.MeasureError(f"run folder {name}: gain_code {code} is out of range")
    if not with_mode:
        return match["corner"], GAINS[code]
    lownoise = int(match["lownoise"])
    if lownoise >= len(MODES):
        raise measure.MeasureError(f"run folder {name}: lownoise {lownoise} is out of range")
    return match["corner"], MODES[lownoise], GAINS[code]


def read_log(path):
    with open(path) as handle:
        text = handle.read()
    for number, line in enumerate(text.splitlines(), 1):
        if TROUBLE.search(line):
            raise measure.MeasureError(f"line {number}: {line.strip()}")
    return text


def settle_figures(text):
    """settle_ns and out_step_v, each printed once by the deck's final print."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in SETTLE_FIGURES:
            if match[1] in found:
                raise measure.MeasureError(f"{match[1]} printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise measure.MeasureError(f"{match[1]} is not a number: {match[2]!r}")
    figures = dict(zip(SETTLE_FIGURES, measure.need(found, *SETTLE_FIGURES)))
    for name, value in figures.items():
        if not math.isfinite(value) or abs(value) >= measure.SENTINEL:
            raise measure.MeasureError(f"{name} was never measured")
    if figures["settle_ns"] <= 0:
        raise measure.MeasureError(f"settle_ns of {figures['settle_ns']:g} is not credible")
    return figures


def runs_under(folder, bench):
    place = os.path.join(folder, "spec", bench)
    if not os.path.isdir(place):
        raise measure.MeasureError(f"no runs of {bench} under {folder}")
    return [(name, os.path.join(place, name, "run.log")) for name in sorted(os.listdir(place))]


def read_corner(folder):
    """Records of one corner's folder, keyed (mode, gain): the settle runs in
    FOLDER/settle and both channel benches in FOLDER/offset."""
    corners, records = set(), {}

    # SETTLING
    for name, log in runs_under(os.path.join(folder, "settle"), SETTLE_BENCH):
        corner, mode, gain = run_key(name, with_mode=True)
        try:
            figures = settle_figures(read_log(log))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{log}: {error}")
        corners.add(corner)
        record = records.setdefault((mode, gain), {})
        if "settle_ns" in record:
            raise measure.MeasureError(f"{folder}: two settle runs in {mode} mode at gain {gain}")
        record.update(figures)

    # DARK OFFSET
    for bench, mode in OFFSET_BENCHES.items():
        for name, log in runs_under(os.path.join(folder, "offset"), bench):
            corner, gain = run_key(name, with_mode=False)
            try:
                # signoff runs the post script only on a clean deck run, so a
                # run without its post.log is refused as failed.
                read_log(os.path.join(os.path.dirname(log), "post.log"))
                figures = measure.channel_figures(measure.parse_raw(read_log(log)))
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{log}: {error}")
            corners.add(corner)
            record = records.setdefault((mode, gain), {})
            if "offset_mv" in record:
                raise measure.MeasureError(f"{folder}: two offset runs in {mode} mode at gain {gain}")
            record.update(offset_mv=figures["offset_signed_mv"], trim_code=figures["trim_code"])

    # COMPLETE GRID
    if len(corners) != 1:
        raise measure.MeasureError(f"{folder} holds runs of corners {sorted(corners)}, not of one")
    for mode in MODES:
        for gain in GAINS:
            have = records.get((mode, gain), {})
            for what, name in (("settle", "settle_ns"), ("offset", "offset_mv")):
                if name not in have:
                    raise measure.MeasureError(f"{folder}: no {what} run in {mode} mode at gain {gain}")
    return corners.pop(), records


def excess(records, mode):
    """Offset at each gain above 1 less gain times the offset at gain 1, in mV."""
    base = records[(mode, 1)]["offset_mv"]
    return {gain: records[(mode, gain)]["offset_mv"] - gain * base for gain in GAINS[1:]}


def trim_codes(records, mode):
    codes = [records[(mode, gain)]["trim_code"] for gain in GAINS]
    return str(codes[0]) if len(set(codes)) == 1 else ", ".join(map(str, codes))


def tables(corners):
    """Markdown tables of settling, output step, offset and offset excess; CORNERS is [(corner, records)]."""
    head = " | ".join(f"gain {gain}" for gain in GAINS)
    rule = "|---|---|" + "---|" * len(GAINS)

    def grid(title, unit, cell):
        lines = [f"## {title}", "", f"| corner | mode | {head} |", rule]
        for corner, records in corners:
            for mode in MODES:
                cells = " | ".join(cell(records[(mode, gain)]) for gain in GAINS)
                lines.append(f"| {corner} | {mode} | {cells} |")
        return lines + ["", f"All values in {unit}.", ""]

    text = grid("Settling to within 1 mV", "ns", lambda record: f"{record['settle_ns']:.1f}")
    text += grid("Output step", "V", lambda record: f"{record['out_step_v']:.3f}")
    text += ["## Dark offset after the trim at gain 1", "",
             f"| corner | mode | trim code | {head} |", "|---|---|---|" + "---|" * len(GAINS)]
    for corner, records in corners:
        for mode in MODES:
            cells = " | ".join(f"{records[(mode, gain)]['offset_mv']:+.2f}" for gain in GAINS)
            text.append(f"| {corner} | {mode} | {trim_codes(records, mode)} | {cells} |")
    text += ["", "Offsets are dark output minus vmid, in mV.", "",
             "## Offset beyond gain times the offset at gain 1", "",
             "| corner | mode | " + " | ".join(f"gain {gain}" for gain in GAINS[1:]) + " |",
             "|---|---|" + "---|" * (len(GAINS) - 1)]
    for corner, records in corners:
        for mode in MODES:
            cells = " | ".join(f"{value:+.2f}" for value in excess(records, mode).values())
            text.append(f"| {corner} | {mode} | {cells} |")
    text += ["", "All values in mV.", ""]
    return "\n".join(text)


def document(corners, folders):
    lines = [
        "<!-- Generated by scripts/gain_records.py (make gain-records); do not edit. -->",
        "",
        "# Settling and dark offset at every gain",
        "",
        "Settling is read on bench/settle.sp with reselect = 1, so the row is deselected through "
        "the rewrite and selected again 0.3 us before phi_col rises, as in the line. The output "
        "steps by about 1 V at every gain because the plate step is scaled by 4 / gain. The time "
        "runs from phi_col rising to the output's last crossing of a 1 mV band around its final value.",
        "",
        "Low-noise mode in that deck only switches the trim DAC's coarse offset capacitor. The pixel "
        "is read as in standard mode, so nothing cancels the capacitor's lift, and the output waits "
        "above vmid by about that lift times the gain. The step then ends higher than in standard "
        "mode. The output step is "
        "read from a level 40 ns after the DAC's release, so at high gain in low-noise mode it can "
        "read below the step that is actually settled.",
        "",
        "The dark offset comes from the channel decks (bench/channel.sp and bench/channel_lownoise.sp) "
        "without mismatch. Every run makes its own trim search at gain 1 and then reads a fresh dark "
        "frame at the gain shown. An offset made only of charge on the summing node would grow as the "
        "gain, so the last table gives what lies beyond gain times the offset at gain 1.",
        "",
        tables(corners),
        "## Runs",
        "",
        "Each folder holds the settle runs in settle/ and the channel runs in offset/.",
        "",
        *(f"- {corner}: {folder}" for (corner, _), folder in zip(corners, folders)),
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="one folder per corner, holding settle/ and offset/ signoff runs")
    parser.add_argument("--table", help="markdown file to write")
    args = parser.parse_args(argv)
    try:
        corners = [read_corner(folder) for folder in args.folders]
    except (OSError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    names = [corner for corner, _ in corners]
    if len(set(names)) != len(names):
        print(f"error: a corner appears twice in {names}", file=sys.stderr)
        return 1
    print(tables(corners), end="")
    if args.table:
        with open(args.table, "w") as handle:
            handle.write(document(corners, args.folders))
    return 0


if __name__ == "__main__":
    sys.exit(main())
