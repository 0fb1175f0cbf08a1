import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import phases  # noqa: E402


def make_variable(name):
    with open(os.path.join(ROOT, "Makefile")) as handle:
        match = re.search(rf"^{name} := (.*)$", handle.read(), re.M)
    return match.group(1).split()


@pytest.mark.parametrize("scenario, variable", [("channel", "CHANNEL_LIGHT"), ("inl", "INL_LIGHT")])
def test_committed_phases_match_generator(tmp_path, scenario, variable):
    output = tmp_path / "phases.inc"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "phases.py"), scenario,
                    "--light", *make_variable(variable), "-o", str(output)], check=True)
    with open(os.path.join(ROOT, "bench", f"{scenario}_phases.inc")) as handle:
        assert handle.read() == output.read_text()


def test_edges_are_two_nanoseconds_and_ordered():
    phase = phases.Phase("sh0", 0)
    phase.set(1.0, "{vdd}")
    phase.set(4.0, 0)
    assert phase.points == [(0.0, 0), (1e-6, 0), (1e-6 + 2e-9, "{vdd}"), (4e-6, "{vdd}"), (4e-6 + 2e-9, 0)]
    with pytest.raises(ValueError):
        phase.set(2.0, "{vdd}")


def test_rst_falls_while_sh_is_high():
    timeline, _ = phases.channel([8e-9, 4e-9])
    for row in (0, 1):
        rst = timeline[f"rst{row}"].points
        sh = timeline[f"sh{row}"].points
        falls = [time for (time, level), (_, next_level) in zip(rst, rst[1:])
                 if level == "{vdd}" and next_level == 0 and time > 0]
        assert falls
        for fall in falls:
            assert level_at(sh, fall) == "{vdd}", f"row {row}: rst falls at {fall} with sh low"


def test_row_is_deselected_when_rewrite_sh_falls():
    timeline, _ = phases.channel([8e-9, 4e-9])
    sh = timeline["sh0"].points
    select = timeline["rs0_n"].points
    falls = [time for (time, level), (_, next_level) in zip(sh, sh[1:]) if level == "{vdd}" and next_level == 0]
    assert len(falls) == 2 * 3 + 9  # two in each frame, one in each line
    for fall in falls:
        assert level_at(select, fall) == "{vdd}"


def level_at(points, time):
    level = points[0][1]
    for point_time, point_level in points:
        if point_time > time:
            break
        level = point_level
    return level
