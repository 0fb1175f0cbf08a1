import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import plots  # noqa: E402

CASES = os.path.join(HERE, "cases")
NAMES = ["v(xdark.hold)", "v(xflat_dark.hold)"]


def case(name):
    return os.path.join(CASES, name)


# WAVEFORM FILES

def test_read_known_columns():
    waves = plots.read_wrdata(case("plots_wave.data"), NAMES)
    assert list(waves) == ["time"] + NAMES
    assert waves["time"][-1] == pytest.approx(1.02e-3)
    assert waves["v(xflat_dark.hold)"][1] == pytest.approx(1.12)


@pytest.mark.parametrize("name, names", [
    ("plots_garbled.data", NAMES),
    ("plots_short_row.data", NAMES),
    ("plots_wave.data", NAMES[::-1]),
    ("plots_wave.data", NAMES[:1]),
    ("missing.data", NAMES),
])
def test_read_refuses_bad_files(name, names):
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(case(name), names)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-6 nan\n",
    " time v(a)\n 1e-6 1\n 0 1\n",
])
def test_read_refuses_short_or_bad_data(tmp_path, text):
    path = tmp_path / "wave.data"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(path, ["v(a)"])


# DROOP

def test_droop_known_answer():
    waves = plots.read_wrdata(case("plots_wave.data"), NAMES)
    time = waves["time"]
    assert plots.droop_mv(time, [waves["v(xdark.hold)"]]) == pytest.approx(1.0, abs=1e-9)
    assert plots.droop_mv(time, [waves["v(xflat_dark.hold)"]]) == pytest.approx(2.0, abs=1e-9)


def test_droop_worst_in_either_order():
    waves = plots.read_wrdata(case("plots_wave.data"), NAMES)
    time, dark, flat = waves["time"], waves["v(xdark.hold)"], waves["v(xflat_dark.hold)"]
    assert plots.droop_mv(time, [dark, flat]) == pytest.approx(2.0, abs=1e-9)
    assert plots.droop_mv(time, [flat, dark]) == pytest.approx(2.0, abs=1e-9)


def test_hold_change_keeps_its_sign():
    waves = plots.read_wrdata(case("plots_wave.data"), NAMES)
    time = waves["time"]
    assert plots.hold_change(time, waves["v(xdark.hold)"])[-1] == pytest.approx(1.0e-3, abs=1e-12)
    assert plots.hold_change(time, waves["v(xflat_dark.hold)"])[-1] == pytest.approx(-2.0e-3, abs=1e-12)
    assert plots.hold_change(time, waves["v(xflat_dark.hold)"])[1] == pytest.approx(0.0, abs=1e-12)


def test_droop_interpolates_inside_the_window():
    time = np.array([0.0, 1e-3, 2e-3])
    hold = np.array([1.0, 1.0, 0.996])
    assert plots.droop_mv(time, [hold], start=0.5e-3, end=1.5e-3) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("time, holds, start, end", [
    ([0.0, 1e-3], [[1.5, 1.5]], 20e-6, 1020e-6),
    ([0.0, 2e-3], [], 20e-6, 1020e-6),
    ([0.0, 2e-3], [[1.5, 1.5]], 1020e-6, 20e-6),
    ([0.0, 2e-3], [[1.5, math.nan]], 20e-6, 1020e-6),
    ([0.0, 2e-3], [[1.5, 1.5, 1.5]], 20e-6, 1020e-6),
    ([2e-3, 0.0], [[1.5, 1.5]], 20e-6, 1020e-6),
])
def test_droop_refuses_bad_input(time, holds, start, end):
    with pytest.raises(plots.PlotError):
        plots.droop_mv(np.array(time), [np.array(hold) for hold in holds], start, end)


# SETTLING

VDD = 3.0
EDGE = 2.201e-6


def line(step=0.5e-9):
    """Time and phi_col of the settle bench: phi_col falls at 0.85 us and rises at 2.2 us with 2 ns edges."""
    time = np.arange(0, 3.2e-6 + step / 2, step)
    phi_col = np.interp(time, [0, 0.85e-6, 0.852e-6, 2.2e-6, 2.202e-6, 3.2e-6], [VDD, VDD, 0, 0, VDD, VDD])
    return time, phi_col


@pytest.mark.parametrize("direction", [-1, 1])
def test_settle_exponential(direction):
    time, phi_col = line()
    tau = 20e-9
    after = np.maximum(time - EDGE, 0)
    out = 0.8 - direction * np.where(time < EDGE, 1.0, np.exp(-after / tau))
    expected = tau * math.log(1000) * 1e9
    assert plots.settle_ns(time, out, phi_col, np.full_like(time, VDD)) == pytest.approx(expected, abs=0.2)


def test_settle_takes_the_last_exit_from_the_band():
    time, phi_col = line()
    since = (time - EDGE) * 1e9
    error = np.interp(since, [0, 100, 150, 250], [0.5, 0.0, 3e-3, 0.0])
    out = 0.8 + np.where(since < 0, 1.0, error)
    assert plots.settle_ns(time, out, phi_col, VDD) == pytest.approx(150 + 200 / 3, abs=0.01)


def test_settle_known_edge():
    time, phi_col = line()
    assert plots.rising_edge(time, phi_col / VDD, 0.5) == pytest.approx(EDGE, abs=1e-12)


def settled_line():
    time, phi_col = line()
    out = np.where(time < EDGE, 1.8, 0.8 + np.exp(-np.maximum(time - EDGE, 0) / 20e-9))
    return time, out, phi_col


def test_settle_refuses_no_step():
    time, phi_col = line()
    with pytest.raises(plots.PlotError):
        plots.settle_ns(time, np.full_like(time, 0.8), phi_col, VDD)


def test_settle_refuses_an_output_that_ends_outside_the_band():
    time, out, phi_col = settled_line()
    out = out + np.where(time > 3.15e-6, (time - 3.15e-6) * 1e5, 0)
    with pytest.raises(plots.PlotError):
        plots.settle_ns(time, out, phi_col, VDD)


def test_settle_refuses_no_rising_edge():
    time, out, _ = settled_line()
    with pytest.raises(plots.PlotError):
        plots.settle_ns(time, out, np.full_like(time, VDD), VDD)


@pytest.mark.parametrize("change", ["nan", "short", "vdd", "final"])
def test_settle_refuses_garbled_input(change):
    time, out, phi_col = settled_line()
    vdd = VDD
    final_at = plots.SETTLE_FINAL
    if change == "nan":
        out[100] = math.nan
    elif change == "short":
        out = out[:-1]
    elif change == "vdd":
        vdd = 0.0
    else:
        final_at = 4e-6
    with pytest.raises(plots.PlotError):
        plots.settle_ns(time, out, phi_col, vdd, final_at=final_at)


# DECK COPY

DECK = "* run at tt, 3.3 V, 27 C\nv1 a 0 1\n.control\nset num_threads=1\ntran 1n 1u\nmeas tran x find v(a) at=1u\n.endc\n"


def test_wrdata_follows_the_tran():
    lines = plots.with_wrdata(DECK, "wave.data", ["v(a)", "v(b)"]).split("\n")
    at = lines.index("tran 1n 1u")
    assert lines[at + 1:at + 4] == ["set wr_singlescale", "set wr_vecnames", "wrdata wave.data v(a) v(b)"]
    assert lines[at + 4] == "meas tran x find v(a) at=1u"


@pytest.mark.parametrize("deck", [
    DECK.replace(".control\n", ""),
    DECK.replace("tran 1n 1u\n", ""),
    DECK.replace("tran 1n 1u\n", "tran 1n 1u\ntran 1n 2u\n"),
])
def test_wrdata_refuses_odd_decks(deck):
    with pytest.raises(plots.PlotError):
        plots.with_wrdata(deck, "wave.data", ["v(a)"])


def test_printed_takes_the_last_value():
    text = "settle_ns = 1.9e+02\nsettle_ns           =  1.8282200000e+02\nout_step_v = 1.04\n"
    assert plots.printed(text, "settle_ns") == pytest.approx(182.822)


@pytest.mark.parametrize("text", ["out_step_v = 1.04\n", "settle_ns = failed\n", "settle_ns = nan\n"])
def test_printed_refuses_missing_figures(text):
    with pytest.raises(plots.PlotError):
        plots.printed(text, "settle_ns")
