import os
import shutil
import sys
from pathlib import Path

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import droop_sweep  # noqa: E402
from droop_sweep import Point  # noqa: E402
from plots import PlotError  # noqa: E402

CASE = Path(HERE) / "cases" / "droop_sweep"
TT = "tt_temp_0.0"
FF = "ff_hot_hold_3m_hold_rs_10.0_temp_70"


@pytest.fixture
def case(tmp_path):
    """A copy of the case's signoff output that a test may spoil."""
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def point(corner="tt", temperature=27, hold_ms=1, boosted=2.0, unboosted=3.0, netlist="schematic"):
    return Point(corner, "3.3 V", temperature, hold_ms, boosted, unboosted, netlist)


# SIGNOFF OUTPUT

@pytest.mark.parametrize("text, value", [
    ("3m", 3e-3), ("10.0", 10.0), ("1e-3", 1e-3), ("2.5u", 2.5e-6), ("1meg", 1e6), ("-10", -10.0), ("70", 70.0),
])
def test_spice_number(text, value):
    assert droop_sweep.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "3 m", "1x", "m"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(PlotError):
        droop_sweep.spice_number(text)


def test_parse_where():
    assert droop_sweep.parse_where("ff_hot hold=3m hold_rs=10.0 temp=70") == (
        "ff_hot", {"hold": "3m", "hold_rs": "10.0", "temp": "70"})
    assert droop_sweep.parse_where("ss_cold") == ("ss_cold", {})


@pytest.mark.parametrize("where", ["", "temp=0", "tt temp", "tt temp=1 temp=2", "tt =3"])
def test_parse_where_refuses_garbage(where):
    with pytest.raises(PlotError):
        droop_sweep.parse_where(where)


def test_read_known_points():
    points = droop_sweep.read_run(CASE)
    assert points == [
        Point("tt", "3.3 V", 0.0, 1.0, 2.1308, 3.49081, "schematic"),
        Point("ff_hot", "3.6 V", 70.0, 3.0, 6.4, 62.7, "schematic"),
    ]


def test_read_negative_temperature(case):
    replace(case / "spec" / "values.csv", "tt temp=0.0", "tt temp=-10")
    (case / "spec" / "droop" / TT).rename(case / "spec" / "droop" / "tt_temp_-10")
    replace(case / "spec" / "droop" / "tt_temp_-10" / "run.sp", "3.3 V, 0 C", "3.3 V, -10 C")
    assert droop_sweep.read_run(case)[0].temperature == -10.0


@pytest.mark.parametrize("spoil", [
    "droop_mv doubled in values.csv",
    "droop_uv doubled in run.log",
    "negative droop",
    "negative unboosted droop",
])
def test_read_refuses_a_factor_or_a_sign(case, spoil):
    values = case / "spec" / "values.csv"
    log = case / "spec" / "droop" / TT / "run.log"
    if spoil == "droop_mv doubled in values.csv":
        replace(values, "tt temp=0.0,0.0021308", "tt temp=0.0,0.0042616")
    elif spoil == "droop_uv doubled in run.log":
        replace(log, "droop_uv = 2.1308", "droop_uv = 4.2616")
    elif spoil == "negative droop":
        replace(values, "tt temp=0.0,0.0021308", "tt temp=0.0,-0.0021308")
        replace(log, "droop_mv = 0.0021308", "droop_mv = -0.0021308")
        replace(log, "droop_uv = 2.1308", "droop_uv = -2.1308")
    else:
        replace(log, "droop_noboost_uv = 3.49081", "droop_noboost_uv = -3.49081")
    with pytest.raises(PlotError):
        droop_sweep.read_run(case)


@pytest.mark.parametrize("spoil", [
    "no values.csv",
    "header",
    "short line",
    "value",
    "unit",
    "no droop row",
    "no run folder",
    "no run.log",
    "no droop_uv",
    "garbled droop_uv",
    "no hold parameter",
    "no corner line",
    "temperature",
    "hold",
])
def test_read_refuses_missing_or_garbled_input(case, spoil):
    values = case / "spec" / "values.csv"
    folder = case / "spec" / "droop" / TT
    if spoil == "no values.csv":
        values.unlink()
    elif spoil == "header":
        replace(values, "row,where,value,unit,netlist", "row,where,value,unit")
    elif spoil == "short line":
        replace(values, "0.0021308,mV,schematic\ndroop,", "0.0021308,mV\ndroop,")
    elif spoil == "value":
        replace(values, "tt temp=0.0,0.0021308", "tt temp=0.0,failed")
    elif spoil == "unit":
        replace(values, "0.0021308,mV", "0.0021308,uV")
    elif spoil == "no droop row":
        values.write_text("row,where,value,unit,netlist\ndroop_stretch,tt temp=0.0,0.0021308,mV,schematic\n")
    elif spoil == "no run folder":
        shutil.rmtree(folder)
    elif spoil == "no run.log":
        (folder / "run.log").unlink()
    elif spoil == "no droop_uv":
        replace(folder / "run.log", "droop_uv = 2.1308\n", "")
    elif spoil == "garbled droop_uv":
        replace(folder / "run.log", "droop_uv = 2.1308", "droop_uv = nan")
    elif spoil == "no hold parameter":
        replace(folder / "run.sp", ".param hold=1m", "* no hold")
    elif spoil == "no corner line":
        replace(folder / "run.sp", "* run at tt, 3.3 V, 0 C\n", "")
    elif spoil == "temperature":
        replace(folder / "run.sp", "3.3 V, 0 C", "3.3 V, 27 C")
    else:
        replace(case / "spec" / "droop" / FF / "run.sp", ".param hold=3m\n", "")
    with pytest.raises(PlotError):
        droop_sweep.read_run(case)


def test_read_refuses_the_wrong_netlist(case):
    with pytest.raises(PlotError):
        droop_sweep.read_run(case, schematic=False)
    replace(case / "spec" / "values.csv", "0.0021308,mV,schematic", "0.0021308,mV,extracted")
    with pytest.raises((PlotError, OSError)):
        droop_sweep.read_run(case, schematic=False)


# SWEEPS

def full_grid():
    return [point(corner, temperature, boosted=1 + index) for index, (corner, temperature) in enumerate(
        (corner, temperature) for corner in droop_sweep.CORNERS for temperature in droop_sweep.TEMPERATURES)]


def test_temperature_grid_in_order():
    points = full_grid()
    grid = droop_sweep.temperature_grid(points[::-1] + [point("tt", 27, hold_ms=3, boosted=99)])
    assert list(grid) == [(corner, temperature) for corner in droop_sweep.CORNERS
                          for temperature in droop_sweep.TEMPERATURES]
    assert grid[("ss_cold", 50)].boosted_uv == 7
    assert grid[("tt", 27)].boosted_uv == 2


def test_temperature_grid_refuses_a_gap_or_a_twin():
    points = full_grid()
    with pytest.raises(PlotError):
        droop_sweep.temperature_grid(points[:-1])
    with pytest.raises(PlotError):
        droop_sweep.temperature_grid(points + [points[3]])


def test_hold_series_in_order():
    points = [point("ff_hot", 70, hold, boosted=hold * 2) for hold in (10, 1, 3)]
    points += [point("ff_hot", 50, 3, boosted=99), point("tt", 70, 3, boosted=99)]
    series = droop_sweep.hold_series(points)
    assert [entry.hold_ms for entry in series] == [1, 3, 10]
    assert [entry.boosted_uv for entry in series] == [2, 6, 20]


def test_hold_series_refuses_a_gap_or_a_twin():
    points = [point("ff_hot", 70, hold) for hold in (1, 3, 10)]
    with pytest.raises(PlotError):
        droop_sweep.hold_series(points[:2])
    with pytest.raises(PlotError):
        droop_sweep.hold_series(points + [points[1]])


def test_worst_in_either_order():
    low = point("tt", 0, boosted=1.0, unboosted=40.0)
    high = point("ff_hot", 70, boosted=2.5, unboosted=20.0)
    assert droop_sweep.worst([low, high], "boosted_uv") is high
    assert droop_sweep.worst([high, low], "boosted_uv") is high
    assert droop_sweep.worst([low, high], "unboosted_uv") is low
    assert droop_sweep.worst([high, low], "unboosted_uv") is low
    with pytest.raises(PlotError):
        droop_sweep.worst([], "boosted_uv")


# TABLE AND PLOTS

def sweep():
    grid = droop_sweep.temperature_grid(full_grid())
    series = [point("ff_hot", 70, hold, boosted=hold * 2.0, unboosted=hold * 20.0) for hold in (1, 3, 10)]
    return grid, series


def test_table_known_rows():
    grid, series = sweep()
    text = droop_sweep.table(grid, series, hold_rs=10)
    lines = text.split("\n")
    assert lines[0].startswith("Generated by `make droop-sweep` (scripts/droop_sweep.py)")
    assert "| ss_cold | 3.3 V | 50 | 7.00 | 3.00 |" in lines
    assert "| 10 | 20.00 | 200.00 |" in lines
    assert "The worst boosted hold droops 12.00 uV (ff_hot, 70 C)" in text
    assert "raised to 10 Ohm" in text
    assert "halim_pixel schematic" in text


def test_table_refuses_mixed_netlists():
    grid, series = sweep()
    series[1] = point("ff_hot", 70, 3, netlist="extracted")
    with pytest.raises(PlotError):
        droop_sweep.table(grid, series)


def test_plots_are_written(tmp_path):
    grid, series = sweep()
    droop_sweep.temperature_plot(grid, tmp_path / "temperature.png")
    droop_sweep.hold_plot(series, tmp_path / "hold.png")
    for name in ("temperature.png", "hold.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# RUNS

@pytest.mark.parametrize("schematic, hold_capacitor, expected", [
    (True, None, ["--schematic", "--at", "hold_rs=10"]),
    (False, 9, ["--at", "hold_rs=10", "--at", "hold_capacitor=9"]),
    (False, None, []),
])
def test_signoff_command(monkeypatch, schematic, hold_capacitor, expected):
    commands = []
    monkeypatch.setattr(droop_sweep, "run", lambda command, cwd: commands.append(command))
    monkeypatch.setattr(droop_sweep, "read_run", lambda out, schematic: [])
    droop_sweep.signoff_sim(Path("out"), ["tt", "ff_hot"], {"temp": [0, 70]}, schematic, hold_capacitor, 2)
    command = commands[0]
    assert command[:9] == ["signoff", "sim", "signoff/halim.toml", "droop", "--corner", "tt,ff_hot",
                           "--samples", "0", "-j"]
    assert command[12:] == expected + ["--at", "temp=0,70"]


def test_main_refuses_a_capacitor_number_on_the_schematic():
    with pytest.raises(SystemExit):
        droop_sweep.main(["--schematic", "--hold-capacitor", "9"])
