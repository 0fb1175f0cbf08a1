import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import halim_measure as measure  # noqa: E402
import search_compare  # noqa: E402

CASES = os.path.join(HERE, "cases")


def channel_log(code, offset_mv):
    with open(os.path.join(CASES, "channel_run.log")) as handle:
        lines = handle.read().splitlines()
    result = []
    for line in lines:
        words = line.split()
        if words[:1] == ["raw"] and words[1].startswith("trim") and words[1].endswith("_level"):
            bit = int(words[1][4])
            line = f"raw {words[1]} {1.2 if code >> bit & 1 else 0.0}"
        elif words[:2] == ["raw", "out_offset"]:
            line = f"raw out_offset {1.8 + offset_mv * 1e-3:.6f}"
        result.append(line)
    return "\n".join(result) + "\n"


def write_run(folder, bench, corner, sample, code, offset_mv):
    path = folder / "spec" / bench / f"{corner}_sample_{sample}"
    path.mkdir(parents=True)
    (path / "run.log").write_text(channel_log(code, offset_mv))


def test_known_answer(tmp_path):
    write_run(tmp_path, "channel", "ss_cold", 1, 24, 0.4)
    write_run(tmp_path, "channel_frames", "ss_cold", 1, 26, -1.1)
    write_run(tmp_path, "channel", "ss_cold", 2, 17, 1.0)
    write_run(tmp_path, "channel_frames", "ss_cold", 2, 17, 0.9)
    rows = search_compare.compare(search_compare.read_runs(str(tmp_path), "channel"),
                                  search_compare.read_runs(str(tmp_path), "channel_frames"))
    assert [(row["sample"], row["code_line"], row["code_frames"], row["difference"]) for row in rows] == \
        [(1, 24, 26, -2), (2, 17, 17, 0)]
    assert rows[0]["offset_line_mv"] == pytest.approx(0.4)
    assert rows[0]["offset_frames_mv"] == pytest.approx(-1.1)
    assert "| ss_cold | 1 | 24 | 26 | -2 | +0.40 | -1.10 |" in search_compare.table(rows)


def test_main_counts_codes_more_than_one_lsb_apart(tmp_path, capsys):
    write_run(tmp_path, "channel", "tt", 1, 30, 0.1)
    write_run(tmp_path, "channel_frames", "tt", 1, 28, 0.2)
    write_run(tmp_path, "channel", "tt", 2, 28, 0.1)
    write_run(tmp_path, "channel_frames", "tt", 2, 29, 0.2)
    table = tmp_path / "compare.md"
    assert search_compare.main([str(tmp_path), "--table", str(table)]) == 0
    assert "codes more than one LSB apart: 1 of 2" in capsys.readouterr().out
    assert table.read_text().count("| tt |") == 2


def test_a_run_without_its_twin_fails(tmp_path):
    write_run(tmp_path, "channel", "tt", 1, 30, 0.1)
    write_run(tmp_path, "channel", "tt", 2, 30, 0.1)
    write_run(tmp_path, "channel_frames", "tt", 1, 30, 0.1)
    assert search_compare.main([str(tmp_path)]) == 1


def test_no_runs_fail(tmp_path):
    assert search_compare.main([str(tmp_path)]) == 1


def test_a_garbled_run_fails(tmp_path):
    write_run(tmp_path, "channel", "tt", 1, 30, 0.1)
    write_run(tmp_path, "channel_frames", "tt", 1, 30, 0.1)
    log = tmp_path / "spec" / "channel_frames" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("raw done_level 1.2", "raw done_level 1e30"))
    assert search_compare.main([str(tmp_path)]) == 1
