import math
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import halim_measure as measure  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# RAW SAMPLES

def test_parse_ignores_other_lines():
    samples = measure.parse_raw("Circuit: x\nraw a 1.5\nnoise = 3\n")
    assert samples == {"a": 1.5}


@pytest.mark.parametrize("text", [
    "raw a 1.5 V",
    "raw a",
    "raw a one",
    "raw a 1e30",
    "raw a nan",
    "raw a 1\nraw a 2",
])
def test_parse_refuses_bad_samples(text):
    with pytest.raises(measure.MeasureError):
        measure.parse_raw(text)


# WORST GAIN

@pytest.mark.parametrize("gains, worst", [
    ([0.60, 0.90], 0.60),
    ([0.90, 0.60], 0.60),
    ([0.84, 1.05], 1.05),
    ([1.05, 0.84], 1.05),
])
def test_worst_gain_either_order(gains, worst):
    assert measure.worst_gain(gains) == worst


# CHANNEL

def test_channel_known_answer():
    figures = measure.channel_figures(measure.parse_raw(read_case("channel_run.log")))
    assert figures["gain_pixel0"] == pytest.approx((1.8 - 1.1521) / 0.8)
    assert figures["gain_pixel1"] == pytest.approx((1.8 - 1.4771) / 0.4)
    assert figures["readout_gain"] == pytest.approx(0.80725, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(2.1, abs=1e-6)
    assert figures["offset_signed_mv"] == pytest.approx(2.1, abs=1e-6)
    assert figures["offset_before_mv"] == pytest.approx(12.3, abs=1e-6)
    assert figures["out_min_v"] == pytest.approx(0.95)
    assert figures["out_max_v"] == pytest.approx(1.83)
    assert figures["trim_code"] == 33
    assert figures["supply_ua"] == pytest.approx(240.0)
    assert figures["column_room_mv"] == pytest.approx(600.0)
    assert figures["span_v"] == pytest.approx(0.65)


def test_channel_offset_sign_follows_output():
    samples = measure.parse_raw(read_case("channel_run.log"))
    samples["out_before"] = 1.7877
    assert measure.channel_figures(samples)["offset_before_mv"] == pytest.approx(-12.3, abs=1e-6)
    samples["out_offset"] = 1.7979
    figures = measure.channel_figures(samples)
    assert figures["offset_mv"] == pytest.approx(2.1, abs=1e-6)
    assert figures["offset_signed_mv"] == pytest.approx(-2.1, abs=1e-6)


def test_channel_untrimmed_offset_reads_the_fresh_frame_not_a_trim_line():
    samples = measure.parse_raw(read_case("channel_run.log"))
    samples["out_trim1"] = 1.9
    assert measure.channel_figures(samples)["offset_before_mv"] == pytest.approx(12.3, abs=1e-6)


def test_channel_refuses_swapped_output_range():
    samples = measure.parse_raw(read_case("channel_run.log"))
    samples["out_min"], samples["out_max"] = samples["out_max"], samples["out_min"]
    with pytest.raises(measure.MeasureError):
        measure.channel_figures(samples)


def test_channel_refuses_failed_meas():
    with pytest.raises(measure.MeasureError):
        measure.channel_figures(measure.parse_raw(read_case("channel_failed_meas.log")))


def test_channel_refuses_garbled_log():
    with pytest.raises(measure.MeasureError):
        measure.parse_raw(read_case("channel_garbled.log"))


def test_channel_refuses_missing_sample():
    samples = measure.parse_raw(read_case("channel_run.log"))
    del samples["out_read1"]
    with pytest.raises(measure.MeasureError):
        measure.channel_figures(samples)


def test_channel_refuses_unfinished_trim():
    samples = measure.parse_raw(read_case("channel_run.log"))
    samples["done_level"] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.channel_figures(samples)


def test_channel_refuses_dark_pattern():
    samples = measure.parse_raw(read_case("channel_run.log"))
    samples["pd1_end"] = samples["pd1_start"]
    with pytest.raises(measure.MeasureError):
        measure.channel_figures(samples)


# INL

def inl_samples(outputs, swings):
    samples = {}
    for row, (out, swing) in enumerate(zip(outputs, swings)):
        samples[f"pd{row}_start"] = 1.8
        samples[f"pd{row}_end"] = 1.8 - swing
        samples[f"out_read{row}"] = out
    return samples


def test_inl_straight_line_is_zero():
    swings = [0.1 * row for row in range(9)]
    outputs = [1.8 - 0.8125 * swing for swing in swings]
    figures = measure.inl_figures(inl_samples(outputs, swings))
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["span_v"] == pytest.approx(0.65)


def test_inl_known_bump_in_any_row_order():
    swings = [0.1 * row for row in range(9)]
    outputs = [1.8 - 0.8125 * swing for swing in swings]
    outputs[4] -= 0.0065
    expected = 100 * 0.0065 / 0.65
    forward = measure.inl_figures(inl_samples(outputs, swings))
    backward = measure.inl_figures(inl_samples(outputs[::-1], swings[::-1]))
    assert forward["inl_pct"] == pytest.approx(expected)
    assert backward["inl_pct"] == pytest.approx(expected)


def test_inl_refuses_short_range():
    swings = [0.02 * row for row in range(9)]
    outputs = [1.8 - swing for swing in swings]
    with pytest.raises(measure.MeasureError):
        measure.inl_figures(inl_samples(outputs, swings))


def test_main_fails_on_missing_log(tmp_path):
    assert measure.main(["channel", str(tmp_path / "run.log")]) == 1


def test_main_prints_figures(tmp_path, capsys):
    assert measure.main(["channel", os.path.join(CASES, "channel_run.log")]) == 0
    printed = capsys.readouterr().out
    assert "readout_gain = 0.80725" in printed
    assert not math.isnan(float(printed.split("trim_code = ")[1].split()[0]))


# NOISE

def noise_samples(**changes):
    samples = {"temp_c": 70.0, "pd_capacitance": 25e-15, "follower_gain": 0.8,
               "column_gain": 0.9, "amplify_gain": 0.9,
               "sample_rms": 0.0, "column_rms": 0.0, "amplify_rms": 0.0, "rewrite_rms": 0.0}
    samples.update(changes)
    return samples


def test_noise_two_hard_resets_of_25_ff_at_70_c():
    figures = measure.noise_figures(noise_samples())
    assert figures["pd_rms_mv"] == pytest.approx(0.6156, abs=2e-4)


def test_noise_low_noise_mode_keeps_one_hard_reset():
    figures = measure.noise_figures(noise_samples())
    assert figures["lownoise_pd_rms_mv"] == pytest.approx(0.6156 / math.sqrt(2), abs=2e-4)
    assert figures["lownoise_rewrite_uv"] == 0.0


def test_noise_rewrite_under_reset_counts_in_low_noise_mode_alone():
    cold = -273.15 + 1e-9
    figures = measure.noise_figures(noise_samples(temp_c=cold, rewrite_rms=40e-6, sample_rms=80e-6))
    assert figures["lownoise_rewrite_uv"] == pytest.approx(50.0)
    assert figures["lownoise_hold_uv"] == pytest.approx(100.0)
    assert figures["lownoise_pd_rms_mv"] == pytest.approx(math.hypot(0.05, 0.1))
    assert figures["pd_rms_mv"] == pytest.approx(math.sqrt(2) * 0.1)


def test_noise_phases_are_referred_through_their_gains():
    figures = measure.noise_figures(noise_samples(temp_c=-273.15 + 1e-9, sample_rms=80e-6))
    assert figures["hold_uv"] == pytest.approx(math.sqrt(2) * 100.0)
    figures = measure.noise_figures(noise_samples(temp_c=-273.15 + 1e-9, column_rms=72e-6))
    assert figures["column_uv"] == pytest.approx(100.0)
    figures = measure.noise_figures(noise_samples(temp_c=-273.15 + 1e-9, amplify_rms=36e-6))
    assert figures["amplifier_uv"] == pytest.approx(50.0)
    assert figures["pd_rms_mv"] == pytest.approx(0.05)


@pytest.mark.parametrize("changes", [
    {"pd_capacitance": 25e-12},
    {"follower_gain": 0.0},
    {"amplify_gain": 40.0},
])
def test_noise_refuses_implausible_inputs(changes):
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(noise_samples(**changes))


@pytest.mark.parametrize("phase", ["column_rms", "rewrite_rms"])
def test_noise_refuses_missing_phase(phase):
    samples = noise_samples()
    del samples[phase]
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(samples)


# SEARCH SETTLING

def search_samples(deviations):
    """Two runs of three codes; out is 1.2 mV per code and the preamp gain 10."""
    samples = {"runs": 2, "decisions": 3}
    codes = ((32, 48, 40), (32, 16, 24))
    for run, (run_codes, run_deviations) in enumerate(zip(codes, deviations), 1):
        for decision, (code, deviation) in enumerate(zip(run_codes, run_deviations), 1):
            out = 500 + 1200 * (32 - code)
            final = 10 * out - 3000
            samples[f"code_{run}_{decision}"] = code
            samples[f"strobe_{run}_{decision}"] = final + deviation
            samples[f"final_{run}_{decision}"] = final
            samples[f"out_{run}_{decision}"] = out
    return samples


def test_searchsettle_known_answer():
    figures = measure.searchsettle_figures(measure.parse_raw(read_case("searchsettle_run.log")))
    assert figures["gain"] == pytest.approx(10.0)
    assert figures["lsb_mv"] == pytest.approx(1.2)
    assert figures["error_1_1_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_1_2_mv"] == pytest.approx(0.15)
    assert figures["error_1_3_mv"] == pytest.approx(-0.06)
    assert figures["error_2_2_mv"] == pytest.approx(-0.24)
    assert figures["error_2_3_mv"] == pytest.approx(0.09)
    assert figures["error_mv"] == pytest.approx(0.24)
    assert figures["error_lsb"] == pytest.approx(0.2)


def test_searchsettle_case_matches_its_builder():
    from_log = measure.parse_raw(read_case("searchsettle_run.log"))
    assert from_log == search_samples(((0, 1500, -600), (0, -2400, 900)))


@pytest.mark.parametrize("deviations", [
    ((0, 1500, -600), (0, -2400, 900)),
    ((0, -2400, 900), (0, 1500, -600)),
    ((0, 2400, -600), (0, -1500, 900)),
    ((0, -600, 1500), (0, 900, 2400)),
])
def test_searchsettle_worst_strobe_either_order(deviations):
    figures = measure.searchsettle_figures(search_samples(deviations))
    assert figures["error_mv"] == pytest.approx(0.24)
    assert figures["error_lsb"] == pytest.approx(0.2)


def test_searchsettle_error_follows_the_strobe_sign():
    figures = measure.searchsettle_figures(search_samples(((0, -1500, 600), (0, 2400, -900))))
    assert figures["error_1_2_mv"] == pytest.approx(-0.15)
    assert figures["error_2_2_mv"] == pytest.approx(0.24)


@pytest.mark.parametrize("change", [
    lambda samples: samples.pop("final_2_3"),
    lambda samples: samples.pop("out_1_2"),
    lambda samples: samples.pop("runs"),
    lambda samples: samples.update(runs=3),
    lambda samples: samples.update(decisions=1),
    lambda samples: samples.update(code_1_2=48.5),
    lambda samples: samples.update(code_1_2=64),
])
def test_searchsettle_refuses_incomplete_runs(change):
    samples = measure.parse_raw(read_case("searchsettle_run.log"))
    change(samples)
    with pytest.raises(measure.MeasureError):
        measure.searchsettle_figures(samples)


def test_searchsettle_refuses_low_or_inverted_gain():
    for scale in (0.15, -1.0):
        samples = search_samples(((0, 0, 0), (0, 0, 0)))
        for name in list(samples):
            if name.startswith(("final_", "strobe_")):
                samples[name] *= scale
        with pytest.raises(measure.MeasureError):
            measure.searchsettle_figures(samples)


def test_searchsettle_refuses_a_dac_that_raises_out():
    samples = search_samples(((0, 0, 0), (0, 0, 0)))
    for name in list(samples):
        if name.startswith(("out_", "final_", "strobe_")):
            samples[name] *= -1
    with pytest.raises(measure.MeasureError):
        measure.searchsettle_figures(samples)


def test_searchsettle_main_prints_figures(capsys):
    assert measure.main(["searchsettle", os.path.join(CASES, "searchsettle_run.log")]) == 0
    printed = capsys.readouterr().out
    assert "error_lsb = 0.2\n" in printed
    assert "gain = 10\n" in printed


# TRIM STEP

def test_trimstep_known_answer():
    figures = measure.trimstep_figures(measure.parse_raw(read_case("trimstep_run.log")))
    assert figures["ratio_32_16"] == pytest.approx(0.98)
    assert figures["ratio_32_48"] == pytest.approx(0.99)
    assert figures["ratio_0_1"] == pytest.approx(0.99)
    assert figures["ratio_0_32"] == pytest.approx(1.0)
    assert figures["ratio_error_pct"] == pytest.approx(2.0)
    assert figures["history_uv"] == pytest.approx(0.0)
    assert figures["lsb_mv"] == pytest.approx(1.2)
    assert figures["span_up_mv"] == pytest.approx(38.4)
    assert figures["span_down_mv"] == pytest.approx(37.2)


@pytest.mark.parametrize("small, large, worst", [
    (18016, -19808, 2.0),      # 0.98 then 0.99
    (18208, -19616, 2.0),      # 0.99 then 0.98
    (18016, -20576, 3.0),      # 0.98 then 1.03
    (18976, -19808, 3.0),      # 1.03 then 0.99
])
def test_trimstep_worst_ratio_either_side_and_order(small, large, worst):
    samples = measure.parse_raw(read_case("trimstep_run.log"))
    samples["out_32_16"] = small
    samples["out_32_48"] = large
    assert measure.trimstep_figures(samples)["ratio_error_pct"] == pytest.approx(worst)


def test_trimstep_history_reads_the_largest_departure():
    samples = measure.parse_raw(read_case("trimstep_run.log"))
    samples["before_0_32"] = 37450
    samples["before_32_48"] = 990 - 2000
    assert measure.trimstep_figures(samples)["history_uv"] == pytest.approx(50)


@pytest.mark.parametrize("change", [
    lambda samples: samples.pop("out_0_32"),
    lambda samples: samples.pop("before_32_16"),
    lambda samples: samples.pop("out_63_63"),
    lambda samples: samples.update(out_1_1=37550),             # no step at the release
    lambda samples: samples.update(out_16_16=-19000, out_48_48=18000),   # codes raise out
])
def test_trimstep_refuses_incomplete_or_inverted_runs(change):
    samples = measure.parse_raw(read_case("trimstep_run.log"))
    change(samples)
    with pytest.raises(measure.MeasureError):
        measure.trimstep_figures(samples)


# FAILED OR GARBLED LOGS

@pytest.mark.parametrize("bench, old, new", [
    ("searchsettle", "raw strobe_2_2 191600", "raw strobe_2_2 1e+30"),
    ("searchsettle", "raw strobe_2_2 191600", "raw strobe_2_2"),
    ("searchsettle", "raw final_1_3 -94000", "raw final_1_3 -94000 uV"),
    ("searchsettle", "raw out_2_3 10100", "raw out_2_3 1O100"),
    ("trimstep", "raw out_0_1 36412", "raw out_0_1 1e+30"),
    ("trimstep", "raw out_0_1 36412", "raw out_0_1"),
    ("trimstep", "raw out_48_48 -20000", "raw out_48_48 -2OOOO"),
])
def test_refuses_failed_or_garbled_log(tmp_path, bench, old, new):
    text = read_case(f"{bench}_run.log")
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new))
    assert measure.main([bench, str(path)]) == 1
