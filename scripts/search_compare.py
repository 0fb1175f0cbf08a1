#!/usr/bin/env python3
"""Trim codes and offsets of the one-line and the six-frame search, run by run."""

import argparse
import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(__file__))
import halim_measure as measure  # noqa: E402

SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


def read_runs(folder, bench):
    """Channel figures of every mismatch sample under FOLDER/spec/BENCH."""
    runs = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", bench, "*_sample_*"))):
        match = SAMPLE.match(os.path.basename(path))
        if not match:
            continue
        with open(os.path.join(path, "run.log")) as handle:
            figures = measure.channel_figures(measure.parse_raw(handle.read()))
        runs[(match["corner"], int(match["sample"]))] = figures
    if not runs:
        raise measure.MeasureError(f"no sample runs of {bench} under {folder}")
    return runs


def compare(line_runs, frame_runs):
    """Rows of corner, sample and both searches' figures; every run must have a twin."""
    if set(line_runs) != set(frame_runs):
        missing = sorted(set(line_runs) ^ set(frame_runs))
        raise measure.MeasureError(f"runs without a twin: {missing}")
    rows = []
    for key in sorted(line_runs, key=lambda key: (key[0], key[1])):
        line, frames = line_runs[key], frame_runs[key]
        rows.append({
            "corner": key[0],
            "sample": key[1],
            "code_line": line["trim_code"],
            "code_frames": frame_runs[key]["trim_code"],
            "difference": line["trim_code"] - frames["trim_code"],
            "offset_line_mv": line["offset_signed_mv"],
            "offset_frames_mv": frames["offset_signed_mv"],
            "before_line_mv": line["offset_before_mv"],
            "before_frames_mv": frames["offset_before_mv"],
        })
    return rows


def table(rows):
    lines = ["| corner | sample | code, one line | code, six frames | difference | "
             "offset after trim, one line (mV) | six frames (mV) | untrimmed, one line (mV) | "
             "six frames (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['sample']} | {row['code_line']} | "
                     f"{row['code_frames']} | {row['difference']:+d} | {row['offset_line_mv']:+.2f} | "
                     f"{row['offset_frames_mv']:+.2f} | {row['before_line_mv']:+.2f} | "
                     f"{row['before_frames_mv']:+.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders holding both benches")
    parser.add_argument("--table", help="markdown file to write")
    args = parser.parse_args(argv)
    try:
        line_runs, frame_runs = {}, {}
        for folder in args.folders:
            line_runs.update(read_runs(folder, "channel"))
            frame_runs.update(read_runs(folder, "channel_frames"))
        rows = compare(line_runs, frame_runs)
    except (OSError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = table(rows)
    print(text, end="")
    apart = [row for row in rows if abs(row["difference"]) > 1]
    print(f"codes more than one LSB apart: {len(apart)} of {len(rows)}")
    if args.table:
        with open(args.table, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
