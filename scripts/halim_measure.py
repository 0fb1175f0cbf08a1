#!/usr/bin/env python3
"""Figures of the frame-level testbenches, computed from the samples a deck prints."""

import math
import os
import sys

SENTINEL = 1e29           # decks preset every sample to 1e30
FULL_SCALE_PD = 0.8       # photodiode full scale in V
GAIN_BAND = (0.70, 1.00)  # readout gain band of the function rows


class MeasureError(Exception):
    pass


def parse_raw(text):
    """Samples from lines 'raw NAME VALUE'; anything else in the log is ignored."""
    samples = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "raw":
            continue
        if len(words) != 3:
            raise MeasureError(f"line {number}: cannot read {line!r}")
        name, value = words[1], words[2]
        try:
            value = float(value)
        except ValueError:
            raise MeasureError(f"line {number}: {name} is not a number: {value!r}")
        if not math.isfinite(value) or abs(value) >= SENTINEL:
            raise MeasureError(f"line {number}: {name} was never measured")
        if name in samples:
            raise MeasureError(f"line {number}: {name} printed twice")
        samples[name] = value
    return samples


def need(samples, *names):
    missing = [name for name in names if name not in samples]
    if missing:
        raise MeasureError("missing samples: " + ", ".join(missing))
    return [samples[name] for name in names]


def worst_gain(gains, band=GAIN_BAND):
    """The gain farthest from the middle of the band, so either edge counts."""
    if not gains:
        raise MeasureError("no readout gain")
    middle = (band[0] + band[1]) / 2
    return max(gains, key=lambda gain: abs(gain - middle))


# CHANNEL

def channel_figures(samples):
    vmid, vdd, vddl = need(samples, "vmid_level", "vdd", "vddl")
    figures = {}

    gains = []
    for pixel in (0, 1):
        start, end, out = need(samples, f"pd{pixel}_start", f"pd{pixel}_end", f"out_read{pixel}")
        swing = start - end
        if swing <= 0.05:
            raise MeasureError(f"pixel {pixel} saw no light (swing {swing:.3f} V)")
        gains.append((vmid - out) / swing)
        figures[f"gain_pixel{pixel}"] = gains[-1]
    figures["readout_gain"] = worst_gain(gains)

    out_offset, out_before = need(samples, "out_offset", "out_before")
    figures["offset_mv"] = abs(out_offset - vmid) * 1e3
    figures["offset_signed_mv"] = (out_offset - vmid) * 1e3
    figures["offset_before_mv"] = (out_before - vmid) * 1e3

    out_min, out_max = need(samples, "out_min", "out_max")
    if out_min > out_max:
        raise MeasureError("out_min lies above out_max")
    figures["out_min_v"] = out_min
    figures["out_max_v"] = out_max

    levels = need(samples, *(f"trim{bit}_level" for bit in range(6)))
    (done,) = need(samples, "done_level")
    if done < vddl / 2:
        raise MeasureError("the trim search never finished")
    figures["trim_code"] = sum(1 << bit for bit, level in enumerate(levels) if level > vddl / 2)

    (supply,) = need(samples, "supply_a")
    figures["supply_ua"] = abs(supply) * 1e6

    col_dark, saturation = need(samples, "col_dark", "col_source_vdsat")
    figures["column_room_mv"] = (vdd - col_dark - saturation) * 1e3

    start, end, out_read0 = need(samples, "pd0_start", "pd0_end", "out_read0")
    figures["span_v"] = (out_offset - out_read0) * FULL_SCALE_PD / (start - end)
    return figures


# INL

def inl_figures(samples, rows=9):
    """Endpoint-line INL of output against photodiode swing, as a share of the span."""
    swings, outputs = [], []
    for row in range(rows):
        start, end, out = need(samples, f"pd{row}_start", f"pd{row}_end", f"out_read{row}")
        swings.append(start - end)
        outputs.append(out)
    order = sorted(range(rows), key=lambda row: swings[row])
    swings = [swings[row] for row in order]
    outputs = [outputs[row] for row in order]
    if swings[-1] - swings[0] < 0.5 * FULL_SCALE_PD:
        raise MeasureError("the photodiode levels do not cover the range")
    slope = (outputs[-1] - outputs[0]) / (swings[-1] - swings[0])
    worst = max(abs(out - (outputs[0] + slope * (swing - swings[0])))
                for swing, out in zip(swings, outputs))
    span = abs(outputs[-1] - outputs[0])
    if span == 0:
        raise MeasureError("the output does not move")
    return {"inl_pct": 100 * worst / span,
            "span_v": abs(slope) * FULL_SCALE_PD}


# NOISE

BOLTZMANN = 1.380649e-23


def noise_figures(samples):
    """Photodiode-referred noise in both modes. Standard mode has two hard
    resets and two hold samples. Low-noise mode samples the rewrite under reset,
    so one reset's kT/C remains and the rewrite adds what the hold node keeps
    of the reset switch's noise, the rewrite_rms of its own phase."""
    temp_c, capacitance = need(samples, "temp_c", "pd_capacitance")
    follower, column, amplify = need(samples, "follower_gain", "column_gain", "amplify_gain")
    sample_rms, column_rms, amplify_rms = need(samples, "sample_rms", "column_rms", "amplify_rms")
    (rewrite_rms,) = need(samples, "rewrite_rms")
    if not 5e-15 < capacitance < 500e-15:
        raise MeasureError(f"photodiode capacitance {capacitance:.3g} F is not credible")
    for name, gain in (("follower", follower), ("column", column), ("amplify", amplify)):
        if not 0.2 < gain < 2.0:
            raise MeasureError(f"{name} gain {gain:.3g} is not credible")
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise MeasureError("temperature below absolute zero")
    reset = BOLTZMANN * kelvin / capacitance
    read = {
        "column": (column_rms / (follower * column)) ** 2,
        "amplifier": (amplify_rms / (follower * amplify)) ** 2,
    }
    modes = {
        "": {"reset": 2 * reset, "hold": 2 * (sample_rms / follower) ** 2, **read},
        "lownoise_": {"reset": reset, "hold": (sample_rms / follower) ** 2,
                      "rewrite": (rewrite_rms / follower) ** 2, **read},
    }
    figures = {}
    for prefix, variances in modes.items():
        figures[f"{prefix}pd_rms_mv"] = math.sqrt(sum(variances.values())) * 1e3
        for name, variance in variances.items():
            figures[f"{prefix}{name}_uv"] = math.sqrt(variance) * 1e6
    return figures


# TRIM STEP

TRIM_STEPS = ((32, 16), (32, 48), (0, 1), (0, 32))


def trimstep_figures(samples, steps=TRIM_STEPS):
    """In-line code changes as ratios of the same change at the release.

    out_A_B is out in uV from 1.8 V after a release at code A and a change to B
    1 us later; out_A_A is a release at A with no change. Both are read at the
    same time."""
    figures = {}
    worst = None
    for start, end in steps:
        (held, moved, target) = need(samples, f"out_{start}_{start}",
                                     f"out_{start}_{end}", f"out_{end}_{end}")
        at_release = target - held
        if abs(at_release) < 200:
            raise MeasureError(f"code {start} to {end} hardly moves out at the release")
        ratio = (moved - held) / at_release
        figures[f"ratio_{start}_{end}"] = ratio
        if worst is None or abs(ratio - 1) > abs(worst - 1):
            worst = ratio
    figures["ratio_error_pct"] = abs(worst - 1) * 100

    # history: the in-line runs read like the release runs until the change
    history = 0.0
    for start, end in steps:
        before, reference = need(samples, f"before_{start}_{end}", f"before_{start}_{start}")
        history = max(history, abs(before - reference))
    figures["history_uv"] = history

    low, middle, high, top, bottom = need(samples, "out_16_16", "out_32_32", "out_48_48",
                                          "out_0_0", "out_63_63")
    lsb = (low - high) / 32
    if lsb <= 0:
        raise MeasureError("a higher code does not lower out")
    figures["lsb_mv"] = lsb * 1e-3
    figures["span_up_mv"] = (top - middle) * 1e-3
    figures["span_down_mv"] = (middle - bottom) * 1e-3
    return figures


# SEARCH SETTLING

def fit_slope(xs, ys):
    """Least-squares slope of ys against xs."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("the fit has a single abscissa")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def searchsettle_figures(samples):
    """Preamp settling at each strobe of a trim search, referred to its input.

    Run R of the deck holds code_R_K from decision K to the next. strobe_R_K is
    the preamp's differential output at the strobe, final_R_K the same at the
    end of the hold, and out_R_K is out - vmid there, all in uV."""
    runs, decisions = need(samples, "runs", "decisions")
    if runs != int(runs) or decisions != int(decisions) or runs < 1 or decisions < 2:
        raise MeasureError(f"{runs:g} runs of {decisions:g} decisions")
    points = []
    for run in range(1, int(runs) + 1):
        for decision in range(1, int(decisions) + 1):
            tag = f"{run}_{decision}"
            points.append((tag, *need(samples, f"code_{tag}", f"strobe_{tag}",
                                      f"final_{tag}", f"out_{tag}")))
    codes = [code for _, code, _, _, _ in points]
    if any(code != int(code) or not 0 <= code <= 63 for code in codes):
        raise MeasureError("a code is not a 6-bit integer")

    outs = [out for _, _, _, _, out in points]
    lsb = -fit_slope(codes, outs)
    if lsb <= 0:
        raise MeasureError("a higher code does not lower out")
    gain = fit_slope(outs, [final for _, _, _, final, _ in points])
    if not math.isfinite(gain) or gain < 2:
        raise MeasureError(f"preamp gain {gain:.3g} is not credible")

    figures = {}
    worst = 0.0
    for tag, _, strobe, final, _ in points:
        error = (strobe - final) / gain
        figures[f"error_{tag}_mv"] = error * 1e-3
        worst = max(worst, abs(error))
    figures["error_mv"] = worst * 1e-3
    figures["lsb_mv"] = lsb * 1e-3
    figures["error_lsb"] = worst / lsb
    figures["gain"] = gain
    return figures


FIGURES = {"channel": channel_figures, "inl": inl_figures, "noise": noise_figures,
           "trimstep": trimstep_figures, "searchsettle": searchsettle_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in FIGURES:
        print("usage: halim_measure.py {" + "|".join(FIGURES) + "} [RUN_LOG]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            figures = FIGURES[argv[0]](parse_raw(handle.read()))
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
