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


@pytest.mark.parametrize("scenario, variable", [("channel", "CHANNEL_LIGHT"),
                                                ("channel_lownoise", "CHANNEL_LIGHT"),
                                                ("channel_frames", "CHANNEL_LIGHT"),
                                                ("inl", "INL_LIGHT"), ("hold", "HOLD_LIGHT")])
def test_committed_phases_match_generator(tmp_path, scenario, variable):
    output = tmp_path / "phases.inc"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "phases.py"), scenario,
                    "--light", *make_variable(variable), "-o", str(output)], check=True)
    with open(os.path.join(ROOT, "bench", f"{scenario}_phases.inc")) as handle:
        assert handle.read() == output.read_text()


def test_committed_model_phases_match_generator(tmp_path):
    output = tmp_path / "phases.inc"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "phases.py"), "model", "-o", str(output)],
                   check=True)
    with open(os.path.join(ROOT, "model", "decks", "gain4_phases.inc")) as handle:
        assert handle.read() == output.read_text()


def test_edges_are_two_nanoseconds_and_ordered():
    phase = phases.Phase("sh0", 0)
    phase.set(1.0, "{vdd}")
    phase.set(4.0, 0)
    assert phase.points == [(0.0, 0), (1e-6, 0), (1e-6 + 2e-9, "{vdd}"), (4e-6, "{vdd}"), (4e-6 + 2e-9, 0)]
    with pytest.raises(ValueError):
        phase.set(2.0, "{vdd}")


def edges(points, before, after):
    return [time for (time, level), (_, next_level) in zip(points, points[1:])
            if level == before and next_level == after and time > 0]


def test_rst_falls_while_sh_is_low_in_frames_and_rewrites():
    timeline, _ = phases.channel([8e-9, 4e-9])
    for row in (0, 1):
        falls = edges(timeline[f"rst{row}"].points, "{vdd}", 0)
        assert len(falls) == 4 + (4 if row == 0 else 2)  # four frames and every line of the row
        for fall in falls:
            assert level_at(timeline[f"sh{row}"].points, fall) == 0, f"row {row}: rst falls at {fall} with sh high"


def test_row_is_deselected_when_sh_falls():
    timeline, _ = phases.channel([8e-9, 4e-9])
    falls = edges(timeline["sh0"].points, "{vdd}", 0)
    assert len(falls) == 4 + 4  # one in each frame, one in each line of row 0
    for fall in falls:
        assert level_at(timeline["rs0_n"].points, fall) == "{vdd}"


def test_rewrite_float_age_matches_the_global_sample():
    timeline, _ = phases.channel([8e-9, 4e-9])
    plate = timeline["plate0"].points
    select = timeline["rs0_n"].points
    downs = edges(plate, "{vplate}", 0)
    ups = edges(plate, 0, "{vplate}")
    assert len(downs) == len(ups) == 8
    frame_age = ups[0] - downs[0]
    assert frame_age == pytest.approx((phases.SAMPLE_LENGTH + 0.1) * 1e-6)
    rewrites = [(down, up) for down, up in zip(downs, ups) if level_at(select, down) == 0]
    assert len(rewrites) == 4
    for down, up in rewrites:
        deselect = max(time for time in edges(select, 0, "{vdd}") if time < up)
        assert up - deselect == pytest.approx(frame_age)


def test_search_line_is_the_first_line_of_a_fresh_dark_frame():
    timeline, _ = phases.channel([8e-9, 4e-9])
    marks = dict(timeline.marks)
    assert 0 < marks["search_start"] - marks["search_sample_end"] < 1.0
    assert marks["discard1_end"] <= marks["search_exposure_start"]
    lines = sorted(marks[name] for name in marks if name.endswith("_start") and name[:-6] + "_signal" in marks)
    assert lines.index(marks["search_start"]) == 2  # after the two discarded lines
    assert not any(marks["search_sample_end"] < time < marks["search_start"] for time in lines)


def test_search_strobes_and_clocks_alternate_inside_the_amplify_phase():
    timeline, _ = phases.channel([8e-9, 4e-9])
    marks = dict(timeline.marks)
    strobe = timeline["strobe"].points
    clock = timeline["clk"].points
    start, end = marks["search_start"] * 1e-6, marks["search_end"] * 1e-6
    strobes = [time for time in edges(strobe, 0, "{vdd}") if start < time < end]
    strobe_falls = [time for time in edges(strobe, "{vdd}", 0) if start < time < end]
    rises = edges(clock, 0, "{vddl}")
    falls = edges(clock, "{vddl}", 0)
    assert len(rises) == 7  # the discarded line and six decisions
    search_rises = [time for time in rises if start < time < end + 1e-6]
    assert len(strobes) == len(strobe_falls) == len(search_rises) == 6
    phi_col = timeline["phi_col"].points
    amplify = max(time for time in edges(phi_col, 0, "{vdd}") if time < strobes[0])
    assert start < amplify
    assert not [time for time in edges(phi_col, "{vdd}", 0) if amplify < time < strobes[-1]]
    for decision in range(6):
        high, low, rise = strobes[decision], strobe_falls[decision], search_rises[decision]
        assert high < low < rise, f"decision {decision + 1}: clock before the latch has set"
        assert rise - high < 0.1e-6
        assert level_at(timeline["phi_rst"].points, high) == 0
        assert level_at(timeline["phi_col"].points, high) == "{vdd}"
        assert marks[f"search_decision{decision + 1}"] * 1e-6 < high
        if decision:
            previous = search_rises[decision - 1]
            fall = min(time for time in falls if time > previous)
            assert previous < fall < high, f"decision {decision + 1}: strobe before the clock fell"
            assert high - previous >= 0.3e-6  # the new code settles before the strobe
    assert search_rises[-1] < end


def test_six_frame_search_reads_a_fresh_dark_frame_for_every_decision():
    timeline, _ = phases.channel_frames([8e-9, 4e-9])
    marks = dict(timeline.marks)
    rises = edges(timeline["clk"].points, 0, "{vddl}")
    assert len(rises) == 7
    for decision in range(1, 7):
        frame_end = marks[f"dark{decision}_sample_end"]
        line_start = marks[f"trim{decision}_start"]
        assert 0 < line_start - frame_end < 1.0
        assert marks[f"search_decision{decision}"] == marks[f"trim{decision}_output"]
        assert line_start < marks[f"search_decision{decision}"] < rises[decision] * 1e6


def test_amplifier_is_reset_with_the_column_open_whenever_a_line_starts_or_ends():
    timeline, _ = phases.channel([8e-9, 4e-9])
    phi_rst = timeline["phi_rst"].points
    phi_col = timeline["phi_col"].points
    for row in (0, 1):
        select = timeline[f"rs{row}_n"].points
        for change in edges(select, "{vdd}", 0) + edges(select, 0, "{vdd}"):
            assert level_at(phi_col, change) == 0, f"row {row}: rs_n changes at {change} with phi_col high"
    marks = dict(timeline.marks)
    lines = [name[:-len("_signal")] for name in marks if name.endswith("_signal")]
    assert len(lines) == 6
    for label in lines:
        start, end = marks[f"{label}_start"] * 1e-6, marks[f"{label}_end"] * 1e-6
        selects = [points for name, points in ((name, phase.points) for name, phase in timeline.phases.items())
                   if name.startswith("rs") and start in edges(points, "{vdd}", 0)]
        assert len(selects) == 1, f"{label}: no row is selected when the line starts"
        row_off = max(time for time in edges(selects[0], 0, "{vdd}") if start < time <= end)
        for time in (start, row_off, end):
            assert level_at(phi_rst, time) == "{vdd}", f"{label}: amplifier out of reset at {time}"
            assert level_at(phi_col, time) == 0, f"{label}: column switch closed at {time}"


def level_at(points, time):
    level = points[0][1]
    for point_time, point_level in points:
        if point_time > time:
            break
        level = point_level
    return level


def test_other_rows_sample_with_every_frame_and_in_no_line():
    timeline, _ = phases.channel([8e-9, 4e-9])
    rows = timeline["sh_rows"].points
    row0 = timeline["sh0"].points
    rises, falls = edges(rows, 0, "{vdd}"), edges(rows, "{vdd}", 0)
    assert len(rises) == len(falls) == 4  # the four frames, none of the six lines
    marks = dict(timeline.marks)
    samples = sorted((time - phases.SAMPLE_LENGTH) * 1e-6 for name, time in marks.items()
                     if name.endswith("_sample_end"))
    assert rises == pytest.approx(samples)
    assert set(rises) < set(edges(row0, 0, "{vdd}"))
    for rise, fall in zip(rises, falls):
        assert fall - rise == pytest.approx(phases.SAMPLE_LENGTH * 1e-6)
        assert level_at(timeline["rst_rows"].points, rise) == 0
    resets = edges(timeline["rst_rows"].points, "{vdd}", 0)
    assert len(resets) == 4
    assert all(level_at(row0, reset) == 0 for reset in resets)


def test_hold_scenario_rereads_each_row_before_the_long_wait():
    timeline, _ = phases.hold([3.6e-9])
    marks = dict(timeline.marks)
    assert marks["first_dark_end"] <= marks["reread_dark_start"] < marks["reread_lit_start"]
    assert marks["held_dark_start"] - marks["lit_sample_end"] >= 1000.0
    for label in ("first_dark", "reread_dark", "held_dark"):
        assert marks[f"{label}_start"] < marks[f"{label}_reselect"] < marks[f"{label}_reset"]


# LOW-NOISE MODE

def fresh_frame_checks(timeline):
    """For every decision taken in low-noise mode: the line is the first line of
    a dark frame, nothing is read in between, the mode pin stays low-noise from
    that frame's start to the line's end, and the line's rst never falls."""
    mode = timeline["mode"].points
    checked = 0
    for line in timeline.lines:
        if not line["decisions"] or not line["lownoise"]:
            continue
        frame = max((frame for frame in timeline.frames if frame["end"] <= line["start"]),
                    key=lambda frame: frame["end"])
        assert frame["dark"] and frame["lownoise"], f"{line['label']}: not a dark low-noise frame"
        assert 0 < line["start"] - frame["sample_end"] < 1.0
        between = [other for other in timeline.lines
                   if frame["sample_end"] < other["start"] < line["start"]]
        assert not between, f"{line['label']}: {between[0]['label']} reads the frame first"
        start, end = frame["start"] * 1e-6, line["end"] * 1e-6
        assert level_at(mode, start) == "{vddl}"
        assert not [time for time, _ in mode if start < time < end], f"{line['label']}: mode changes"
        falls = edges(timeline[f"rst{line['row']}"].points, "{vdd}", 0)
        assert not [time for time in falls if line["start"] * 1e-6 < time < end]
        checked += 1
    return checked


def test_low_noise_power_up_searches_on_a_fresh_low_noise_frame():
    timeline, _ = phases.channel_lownoise([8e-9, 4e-9])
    assert fresh_frame_checks(timeline) == 1
    assert all(line["lownoise"] for line in timeline.lines)


def test_low_noise_search_after_a_mode_change_reads_its_own_frame():
    timeline = phases.Timeline(rows=2, lownoise=False)
    time = phases.power_up(timeline)
    time = phases.search(timeline, time)
    timeline.set_mode(time, True)
    time = phases.search(timeline, time + 0.1, label="search_lownoise")
    assert fresh_frame_checks(timeline) == 1


def test_fresh_frame_check_refuses_a_low_noise_search_on_a_standard_frame():
    timeline = phases.Timeline(rows=2, lownoise=False)
    time = phases.power_up(timeline)
    time = timeline.frame("search", time, [0, 0], exposure=phases.TRIM_EXPOSURE)
    timeline.set_mode(time, True)
    timeline.line("search", time, 0, decisions=6)
    with pytest.raises(AssertionError):
        fresh_frame_checks(timeline)


def test_fresh_frame_check_refuses_a_search_on_a_reread():
    timeline = phases.Timeline(rows=2, lownoise=True)
    time = phases.power_up(timeline)
    time = timeline.frame("search", time, [0, 0], exposure=phases.TRIM_EXPOSURE)
    time = timeline.line("first", time, 0)
    timeline.line("search", time, 0, decisions=6)
    with pytest.raises(AssertionError):
        fresh_frame_checks(timeline)


def test_low_noise_rewrite_samples_with_rst_high():
    timeline, _ = phases.channel_lownoise([8e-9, 4e-9])
    for row in (0, 1):
        falls = edges(timeline[f"rst{row}"].points, "{vdd}", 0)
        assert len(falls) == 4  # the four frames and no line
        for line in (line for line in timeline.lines if line["row"] == row):
            rewrite = [time for time in edges(timeline[f"sh{row}"].points, 0, "{vdd}")
                       if line["start"] * 1e-6 < time < line["end"] * 1e-6]
            assert len(rewrite) == 1
            assert level_at(timeline[f"rst{row}"].points, rewrite[0]) == "{vdd}"


def test_standard_channel_holds_the_mode_pin_at_standard():
    timeline, _ = phases.channel([8e-9, 4e-9])
    assert timeline["mode"].points == [(0.0, 0)]
    assert not any(line["lownoise"] for line in timeline.lines)
