#!/usr/bin/env python3
"""Block runs that feed the behavioural model, and the transistor check at gain 4."""

import json
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from halim_model import FULL_SCALE_PD, VMID, Channel, Pixel, gain_error_pct, plate_boost  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECKS = os.path.join(ROOT, "model", "decks")
SHARED_INCLUDES = [os.path.join(ROOT, "spice", "halim_column.spice"),
                   os.path.join(ROOT, "bench", "lib", "photodiode.spice")]
COMPARATOR_INCLUDES = [os.path.join(ROOT, "bench", "lib", "latch_shunt.spice")]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
SENTINEL = 1e29


class SimulationError(RuntimeError):
    pass


# RAW LINES

def parse_raw(text):
    """Values echoed as 'raw NAME VALUE...'; a name may repeat."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "raw":
            continue
        if len(words) < 3:
            raise SimulationError(f"raw line without a value: {line!r}")
        try:
            numbers = [float(word) for word in words[2:]]
        except ValueError:
            raise SimulationError(f"raw line with a garbled value: {line!r}") from None
        if any(not np.isfinite(number) or abs(number) >= SENTINEL for number in numbers):
            raise SimulationError(f"measure failed: {line!r}")
        values.setdefault(words[1], []).append(numbers[0] if len(numbers) == 1 else numbers)
    return values


def single(values, name):
    if name not in values:
        raise SimulationError(f"no value for {name}")
    if len(values[name]) != 1:
        raise SimulationError(f"{name} printed {len(values[name])} times")
    return values[name][0]


def read_table(path, complex_values=False):
    """A wrdata file: x then y, or x, real and imaginary parts."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2:
        raise SimulationError(f"{path} has fewer than two points")
    if complex_values:
        if data.shape[1] < 3:
            raise SimulationError(f"{path} has no imaginary column")
        return data[:, 0], data[:, 1] + 1j * data[:, 2]
    return data[:, 0], data[:, 1]


# NGSPICE

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        os.makedirs(folder, exist_ok=True)
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
            for name in OSDI:
                handle.write(f"osdi {os.path.join(kit, name)}\n")

    def compose(self, name, comparator=False):
        with open(os.path.join(DECKS, f"{name}.sp")) as handle:
            title, *body = handle.read().splitlines()
        includes = [self.header, self.netlist] + SHARED_INCLUDES
        if comparator:
            includes += COMPARATOR_INCLUDES
        lines = [title] + [f".include {path}" for path in includes]
        for line in body:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
                line = f".include {os.path.join(DECKS, words[1])}"
            lines.append(line)
        return "\n".join(lines) + "\n"

    def run(self, name, params=None, comparator=False):
        text = self.compose(name, comparator)
        if params:
            overrides = "".join(f".param {key} = {value:.9g}\n" for key, value in params.items())
            text = text.replace("\n.control", "\n" + overrides + ".control", 1)
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        log = os.path.join(self.folder, f"{name}.log")
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        with open(log, "w") as handle:
            handle.write(result.stdout)
        failed = [line for line in result.stdout.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
        if result.returncode != 0 or failed:
            raise SimulationError(f"{name}: ngspice exit {result.returncode}: {failed[:3]} (log {log})")
        return parse_raw(result.stdout)

    def table(self, filename, complex_values=False):
        return read_table(os.path.join(self.folder, filename), complex_values)


# BLOCK RUNS

def pixel_runs(runner):
    values = runner.run("pixel")
    pd, hold = runner.table("sample_transfer.txt")
    return {"pd_capacitance": single(values, "pd_capacitance"),
            "sample_rms": single(values, "sample_rms"),
            "rewrite_rms": single(values, "rewrite_rms"),
            "sample_pd": pd, "sample_hold": hold}


def sample_runs(runner):
    values = runner.run("sample")
    if "column" not in values or len(values["column"]) < 5:
        raise SimulationError("the column was read at fewer than five photodiode levels")
    pd, column = np.array(values["column"]).T
    return {"signal_pd": pd, "signal_col": column}


def leak_runs(runner, hold_dark, hold_full):
    values = runner.run("leak", {"hold_dark": hold_dark, "hold_full": hold_full})
    return {name: single(values, name) for name in (
        "hold_capacitance", "plate_capacitance", "leak_dark_boosted", "leak_full_boosted",
        "leak_dark_flat", "leak_full_flat")}


def read_runs(runner, hold_dark, boost):
    values = runner.run("read", {"hold_dark": hold_dark, "boost": boost})
    hold, col = runner.table("read_transfer.txt")
    frequency, response = runner.table("column_response.txt", complex_values=True)
    return {"column_rms": single(values, "column_rms"),
            "amplify_rms": {gain: single(values, f"amplify_rms_{gain}") for gain in (1, 2, 4, 8)},
            "read_hold": hold, "read_col": col,
            "column_frequency": frequency, "column_response": response}


def capacitance_runs(runner, balanced):
    values = runner.run("caps", {"balanced": balanced})
    return {"input_capacitance": {gain: single(values, f"input_capacitance_{gain}") for gain in (1, 2, 4, 8)},
            "feedback_capacitance": {gain: single(values, f"feedback_capacitance_{gain}") for gain in (1, 2, 4, 8)},
            "sum_capacitance": {gain: single(values, f"sum_capacitance_{gain}") for gain in (1, 2, 4, 8)}}


def loop_runs(runner):
    values = runner.run("loop", comparator=True)
    if "open_loop" not in values or len(values["open_loop"]) < 4:
        raise SimulationError("open-loop gain was read at fewer than four output levels")
    levels, gains = np.array(values["open_loop"]).T
    frequency, response = runner.table("closed_loop.txt", complex_values=True)
    runner.run("step", comparator=True)
    time, out = runner.table("step.txt")
    return {"open_loop_level": levels, "open_loop_gain": gains,
            "balanced_sum": single(values, "balanced_sum"),
            "closed_frequency": frequency, "closed_response": response,
            "step_time": time, "step_out": out}


def trim_runs(runner):
    values = runner.run("trim")
    cases = ("0_0", "32_32", "63_63", "0_63")
    return {"trim_charge": {case: single(values, f"trim_charge_{case}") for case in cases}}


def gain4_run(runner):
    values = runner.run("gain4", comparator=True)
    names = ("pd_sample", "pd_rewrite", "out")
    if any(len(values.get(name, [])) != 2 for name in names):
        raise SimulationError("the gain-4 run did not read both the dark and the lit pixel")
    return {f"{name}_{case}": values[name][index] for name in names
            for index, case in enumerate(("dark", "lit"))}


def characterise(runner):
    """Every block run in order; the hold-node runs take their levels from the pixel run."""
    pixel = pixel_runs(runner)
    sample = Pixel.sample_curve(pixel["sample_pd"], pixel["sample_hold"])
    hold_dark, hold_full = float(sample(VMID)), float(sample(VMID - FULL_SCALE_PD))
    parameters = dict(pixel)
    parameters.update(leak_runs(runner, hold_dark, hold_full))
    boost = plate_boost(parameters["plate_capacitance"], parameters["hold_capacitance"])
    parameters.update(read_runs(runner, hold_dark, boost))
    parameters.update(sample_runs(runner))
    parameters.update(loop_runs(runner))
    parameters.update(capacitance_runs(runner, parameters["balanced_sum"]))
    parameters.update(trim_runs(runner))
    return parameters


def save_parameters(path, parameters, temp_c):
    """Block-run results as JSON, for the records that plot the model."""
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, np.ndarray):
            if np.iscomplexobj(value):
                return {"real": value.real.tolist(), "imag": value.imag.tolist()}
            return value.tolist()
        return value
    with open(path, "w") as handle:
        json.dump({"temp_c": temp_c, "parameters": plain(parameters)}, handle)


def load_parameters(path):
    with open(path) as handle:
        record = json.load(handle)

    def typed(value):
        if isinstance(value, dict) and set(value) == {"real", "imag"}:
            return np.array(value["real"]) + 1j * np.array(value["imag"])
        if isinstance(value, dict):
            return {int(key) if key.isdigit() else key: typed(item) for key, item in value.items()}
        if isinstance(value, list):
            return np.array(value)
        return value
    return typed(record["parameters"]), record["temp_c"]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff's environment is incomplete: {error}", file=sys.stderr)
        return 2
    runner = Runner(folder, header, netlist)
    try:
        parameters = characterise(runner)
        transistors = gain4_run(runner)
        channel = Channel(parameters, temp_c)
        figures = channel.figures()
        measured, predicted = channel.check_gain4(transistors)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    save_parameters(os.path.join(folder, "parameters.json"), parameters, temp_c)

    figures["gain4_transistors"] = measured
    figures["gain4_model"] = predicted
    figures["gain4_error_pct"] = abs(gain_error_pct(predicted, measured))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
