import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import characterise  # noqa: E402
import halim_model  # noqa: E402
from halim_model import Amplifier, Channel  # noqa: E402

KELVIN_70C = 343.15


def first_order(tau, points=400):
    frequency = np.logspace(0, 10, points)
    return frequency, 1.0 / (1 + 2j * np.pi * frequency * tau)


def parameters(cin=2e-12, cf=0.5e-12, cs=0.5e-12, open_loop=1e4, pixel_gain=0.9):
    """A channel with linear followers and ideal capacitors, for known answers."""
    pd = np.linspace(0.5, 2.0, 31)
    frequency, column_response = first_order(10e-9)
    _, closed_response = first_order(20e-9)
    time = np.linspace(0, 1e-6, 1001)
    feedback = {gain: cf * 4 / gain for gain in halim_model.GAINS}
    return {
        "pd_capacitance": 25e-15, "hold_capacitance": 1e-12, "plate_capacitance": 0.97e-12,
        "sample_pd": pd, "sample_hold": pd - 0.7,
        "signal_pd": pd, "signal_col": pixel_gain * pd + 0.5,
        "read_hold": pd, "read_col": pd + 0.9,
        "sample_rms": 100e-6, "rewrite_rms": 60e-6, "column_rms": 80e-6,
        "amplify_rms": {gain: 100e-6 * gain for gain in halim_model.GAINS},
        "leak_dark_boosted": 2e-15, "leak_full_boosted": -3e-15,
        "leak_dark_flat": 10e-15, "leak_full_flat": 4e-15,
        "input_capacitance": {gain: cin for gain in halim_model.GAINS},
        "feedback_capacitance": feedback,
        "sum_capacitance": {gain: cin + feedback[gain] + cs for gain in halim_model.GAINS},
        "open_loop_level": np.array([0.7, 1.8, 2.2]), "open_loop_gain": np.full(3, open_loop),
        "column_frequency": frequency, "column_response": column_response,
        "closed_frequency": frequency, "closed_response": 4 * closed_response,
        "step_time": time, "step_out": np.clip(time * 50e6, 0, 1.0),
        "trim_charge": {"0_0": -76.8e-15, "32_32": 0.0, "63_63": 74.4e-15, "0_63": 72.888e-15},
    }


# RAW LINES AND TABLES

def test_raw_lines_are_read_by_name_and_repeat():
    text = "noise\nraw pd_capacitance 2.8e-14\nraw open_loop 1.8 15600\nraw open_loop 0.7 8000\n"
    values = characterise.parse_raw(text)
    assert characterise.single(values, "pd_capacitance") == pytest.approx(2.8e-14)
    assert values["open_loop"] == [[1.8, 15600.0], [0.7, 8000.0]]


@pytest.mark.parametrize("text", ["raw held\n", "raw held abc\n", "raw held 1e30\n", "raw held nan\n"])
def test_garbled_or_failed_raw_lines_raise(text):
    with pytest.raises(characterise.SimulationError):
        characterise.parse_raw(text)


def test_missing_and_doubled_values_raise():
    values = characterise.parse_raw("raw a 1\nraw a 2\n")
    with pytest.raises(characterise.SimulationError):
        characterise.single(values, "a")
    with pytest.raises(characterise.SimulationError):
        characterise.single(values, "b")


def test_tables_read_complex_columns_and_refuse_bad_files(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text("1 0.5 -0.25\n2 0.25 -0.5\n")
    x, y = characterise.read_table(str(path), complex_values=True)
    assert y[1] == pytest.approx(0.25 - 0.5j)
    (tmp_path / "short.txt").write_text("1 2\n")
    with pytest.raises(characterise.SimulationError):
        characterise.read_table(str(tmp_path / "short.txt"))
    with pytest.raises(characterise.SimulationError):
        characterise.read_table(str(tmp_path / "missing.txt"))
    (tmp_path / "garbled.txt").write_text("1 2\nthree 4\n")
    with pytest.raises(characterise.SimulationError):
        characterise.read_table(str(tmp_path / "garbled.txt"))


class DeckOutput:
    """Stands in for Runner with fixed printed lines and tables."""

    def __init__(self, text):
        self.text = text

    def run(self, name, params=None, comparator=False):
        return characterise.parse_raw(self.text)

    def table(self, filename, complex_values=False):
        pd = np.linspace(0.8, 1.9, 12)
        return pd, pd - 0.7


def test_pixel_run_reads_both_sampled_noises():
    text = "raw pd_capacitance 2.8e-14\nraw sample_rms 9.3e-05\nraw rewrite_rms 9.6e-05\n"
    pixel = characterise.pixel_runs(DeckOutput(text))
    assert pixel["sample_rms"] == pytest.approx(9.3e-5)
    assert pixel["rewrite_rms"] == pytest.approx(9.6e-5)


def test_pixel_run_without_the_rewrite_noise_fails():
    text = "raw pd_capacitance 2.8e-14\nraw sample_rms 9.3e-05\n"
    with pytest.raises(characterise.SimulationError, match="rewrite_rms"):
        characterise.pixel_runs(DeckOutput(text))


def test_saved_parameters_read_back(tmp_path):
    original = parameters()
    path = str(tmp_path / "parameters.json")
    characterise.save_parameters(path, original, 70.0)
    loaded, temp_c = characterise.load_parameters(path)
    assert temp_c == 70.0
    assert loaded["feedback_capacitance"][8] == pytest.approx(original["feedback_capacitance"][8])
    assert np.allclose(loaded["column_response"], original["column_response"])


# MEASURES

def test_time_constant_from_the_minus_3db_point():
    frequency, response = first_order(15e-9)
    assert halim_model.bandwidth_time_constant(frequency, response) == pytest.approx(15e-9, rel=0.02)
    assert halim_model.bandwidth_time_constant(frequency, 4 * response) == pytest.approx(15e-9, rel=0.02)


def test_time_constant_refuses_a_flat_response():
    frequency = np.logspace(0, 6, 50)
    with pytest.raises(ValueError):
        halim_model.bandwidth_time_constant(frequency, np.ones(50))


def test_slew_rate_is_the_steepest_edge_either_way():
    time = np.linspace(0, 1e-6, 101)
    rising = np.clip(time * 30e6, 0, 1)
    assert halim_model.slew_rate(time, rising) == pytest.approx(30e6)
    assert halim_model.slew_rate(time, 1 - rising) == pytest.approx(30e6)


def test_gain_error_sign():
    assert halim_model.gain_error_pct(4.04, 4.0) == pytest.approx(1.0)
    assert halim_model.gain_error_pct(3.96, 4.0) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        halim_model.gain_error_pct(4.0, 0.0)


# EQUATIONS

def test_closed_gain_from_capacitors_and_open_loop_gain():
    amplifier = Amplifier(parameters(open_loop=1e3))
    beta = 0.5 / (2 + 0.5 + 0.5)
    assert amplifier.ideal_gain(4) == pytest.approx(4.0)
    assert amplifier.closed_gain(4, 1e3) == pytest.approx(4 / (1 + 1 / (1e3 * beta)))
    assert amplifier.closed_gain(1, 1e3) == pytest.approx(1 / (1 + 4.5 / (2 * 1e3)))


def test_mean_open_loop_is_harmonic_and_ignores_direction():
    p = parameters()
    p["open_loop_level"] = np.array([2.0, 1.0])
    p["open_loop_gain"] = np.array([1e4, 1e3])
    amplifier = Amplifier(p)
    # 1/A is interpolated between the levels, so its mean over 1 to 2 V is the midpoint
    expected = 1 / ((1e-3 + 1e-4) / 2)
    assert amplifier.mean_open_loop(1.0, 2.0) == pytest.approx(expected)
    assert amplifier.mean_open_loop(2.0, 1.0) == pytest.approx(expected)
    assert amplifier.open_loop(1.0) == pytest.approx(1e3)


def test_output_moves_down_by_gain_times_column_step():
    amplifier = Amplifier(parameters(open_loop=1e9))
    assert amplifier.output(4, 0.1) == pytest.approx(halim_model.VMID - 0.4, abs=1e-6)
    assert amplifier.output(4, -0.1) == pytest.approx(halim_model.VMID + 0.4, abs=1e-6)


def test_gain4_check_reads_both_pixels():
    channel = Channel(parameters(open_loop=1e9, pixel_gain=0.9), 27.0)
    transistors = {"pd_sample_dark": 1.71, "pd_rewrite_dark": 1.715, "out_dark": 1.78,
                   "pd_sample_lit": 1.52, "pd_rewrite_lit": 1.715, "out_lit": 1.78 - 0.19 * 3.6}
    measured, model = channel.check_gain4(transistors)
    assert measured == pytest.approx(3.6)
    assert model == pytest.approx(3.6, rel=1e-4)
    swapped = dict(transistors, out_dark=transistors["out_lit"], out_lit=transistors["out_dark"])
    assert channel.check_gain4(swapped)[0] == pytest.approx(-3.6)
    with pytest.raises(ValueError):
        channel.check_gain4(dict(transistors, pd_sample_lit=1.70))


def test_hold_capacitor_sizing_at_ten_bits():
    channel = Channel(parameters(), 70.0)
    assert channel.hold_capacitor_for_ktc() == pytest.approx(12 * 1.380649e-23 * KELVIN_70C * 2 ** 20)
    assert channel.hold_capacitor_for_ktc() * 1e15 == pytest.approx(59.6, abs=0.1)
    assert channel.hold_capacitor_for_ktc(span=0.5) == pytest.approx(4 * channel.hold_capacitor_for_ktc())
    assert channel.hold_capacitor_for_leakage() == pytest.approx(3e-15 * 1e-3 / 5e-3)


def test_droop_takes_the_worst_leakage_of_each_kind():
    pixel = Channel(parameters(), 27.0).pixel
    assert pixel.droop("boosted") == pytest.approx(3e-15 * 1e-3 / 1e-12)
    assert pixel.droop("flat") == pytest.approx(10e-15 * 1e-3 / 1e-12)


def test_reset_noise_and_electrons():
    channel = Channel(parameters(), 70.0)
    reset = channel.noise_terms(1)["reset"]
    assert reset == pytest.approx(2 * 1.380649e-23 * KELVIN_70C / 25e-15)
    assert channel.conversion_gain() == pytest.approx(1.602176634e-19 / 25e-15)
    electrons = channel.read_noise_electrons(1)
    assert electrons == pytest.approx(channel.read_noise_pd(1) * 25e-15 / 1.602176634e-19)


def test_low_noise_mode_keeps_one_reset_and_one_hold_sample():
    channel = Channel(parameters(), 70.0)
    standard = channel.noise_terms(1)
    lownoise = channel.noise_terms(1, "lownoise")
    ktc = 1.380649e-23 * KELVIN_70C / 25e-15
    assert lownoise["reset"] == pytest.approx(ktc, rel=1e-12)
    assert math.sqrt(lownoise["reset"]) == pytest.approx(math.sqrt(standard["reset"]) / math.sqrt(2), rel=1e-12)
    # the sample curve has unity slope, so the hold terms are the printed rms values
    assert standard["hold"] == pytest.approx(2 * 100e-6 ** 2, rel=1e-9)
    assert lownoise["hold"] == pytest.approx(100e-6 ** 2, rel=1e-9)
    assert lownoise["column"] == standard["column"]
    assert lownoise["amplifier"] == standard["amplifier"]


def test_rewrite_noise_enters_low_noise_mode_only():
    p = parameters()
    p["sample_hold"] = 0.8 * p["sample_pd"] - 0.3
    channel = Channel(p, 70.0)
    assert set(channel.noise_terms(1)) == {"reset", "hold", "column", "amplifier"}
    lownoise = channel.noise_terms(1, "lownoise")
    assert lownoise["rewrite"] == pytest.approx((60e-6 / 0.8) ** 2, rel=1e-9)
    assert lownoise["hold"] == pytest.approx((100e-6 / 0.8) ** 2, rel=1e-9)
    louder = Channel(dict(p, rewrite_rms=120e-6), 70.0)
    assert louder.read_noise_pd(1) == channel.read_noise_pd(1)
    expected = channel.read_noise_pd(1, "lownoise") ** 2 + (120e-6 ** 2 - 60e-6 ** 2) / 0.8 ** 2
    assert louder.read_noise_pd(1, "lownoise") ** 2 == pytest.approx(expected, rel=1e-9)


def test_low_noise_read_noise_is_below_standard_with_a_quiet_rewrite():
    p = parameters()
    channel = Channel(p, 70.0)
    ktc = 1.380649e-23 * KELVIN_70C / 25e-15
    for gain in halim_model.GAINS:
        standard = channel.read_noise_pd(gain)
        lownoise = channel.read_noise_pd(gain, "lownoise")
        assert lownoise ** 2 == pytest.approx(standard ** 2 - ktc - 100e-6 ** 2 + 60e-6 ** 2, rel=1e-9)
        assert lownoise < standard
        gained = channel.dynamic_range_db(gain, "lownoise") - channel.dynamic_range_db(gain)
        assert gained == pytest.approx(20 * math.log10(standard / lownoise))
    # a rewrite louder than the reset and hold sample it saves puts low-noise mode above
    loud = Channel(dict(p, rewrite_rms=math.sqrt(ktc + 100e-6 ** 2) * 1.1), 70.0)
    assert loud.read_noise_pd(1, "lownoise") > loud.read_noise_pd(1)


def test_unknown_read_mode_and_missing_rewrite_noise_raise():
    channel = Channel(parameters(), 70.0)
    with pytest.raises(ValueError):
        channel.noise_terms(1, "low-noise")
    p = parameters()
    del p["rewrite_rms"]
    with pytest.raises(KeyError):
        Channel(p, 70.0)


def test_photon_transfer_floor_follows_the_read_mode():
    channel = Channel(parameters(open_loop=1e9), 70.0)
    _, signal, standard = channel.photon_transfer(4)
    _, same_signal, lownoise = channel.photon_transfer(4, "lownoise")
    assert np.array_equal(signal, same_signal)
    per_electron = channel.chain_gain(4) * channel.conversion_gain()
    floor = math.hypot(channel.read_noise_electrons(4, "lownoise") * per_electron, per_electron)
    assert lownoise[0] == pytest.approx(floor)
    assert np.all(lownoise < standard)


def test_figures_keep_standard_names_and_add_low_noise_ones():
    channel = Channel(parameters(), 70.0)
    figures = channel.figures()
    assert figures["read_noise_1_e"] == pytest.approx(channel.read_noise_electrons(1))
    assert figures["noise_reset_uv"] == pytest.approx(math.sqrt(2) * figures["noise_lownoise_reset_uv"])
    assert "noise_rewrite_uv" not in figures
    assert figures["noise_lownoise_rewrite_uv"] == pytest.approx(60.0)
    for gain in halim_model.GAINS:
        assert figures[f"read_noise_lownoise_{gain}_uv"] == pytest.approx(
            channel.read_noise_pd(gain, "lownoise") * 1e6)
        assert figures[f"dynamic_range_lownoise_{gain}_db"] > figures[f"dynamic_range_{gain}_db"]


def test_full_well_is_set_by_the_output_at_high_gain():
    channel = Channel(parameters(open_loop=1e9, pixel_gain=0.9), 27.0)
    assert channel.full_well(1) == pytest.approx(0.8 * 25e-15 / 1.602176634e-19, rel=1e-3)
    assert channel.full_well(8) == pytest.approx(1.0 / (0.9 * 8) * 25e-15 / 1.602176634e-19, rel=1e-3)
    assert channel.dynamic_range_db(1) > channel.dynamic_range_db(8)


def test_settling_of_a_first_order_step():
    p = parameters()
    frequency, fast = first_order(1e-10)
    p["column_frequency"], p["column_response"] = frequency, fast
    p["closed_frequency"], p["closed_response"] = first_order(20e-9)
    p["step_out"] = np.clip(p["step_time"] * 1e12, 0, 1.0)  # no slew limit
    channel = Channel(p, 27.0)
    assert channel.settle_time() == pytest.approx(20e-9 * math.log(1000), rel=0.03)


def test_trim_step_at_gain_one():
    channel = Channel(parameters(), 27.0)
    assert channel.trim_lsb() == pytest.approx(2.4e-15 / 2e-12)


def test_trim_zero_code_and_in_line_ratio():
    channel = Channel(parameters(), 27.0)
    assert channel.trim_zero_code() == pytest.approx(32.0)
    assert channel.trim_inline_ratio() == pytest.approx(0.99)
    p = parameters()
    p["trim_charge"]["0_0"], p["trim_charge"]["63_63"] = -74.4e-15, 76.8e-15
    p["trim_charge"]["0_63"] = p["trim_charge"]["0_0"] + 1.01 * 151.2e-15
    channel = Channel(p, 27.0)
    assert channel.trim_zero_code() == pytest.approx(31.0)
    assert channel.trim_inline_ratio() == pytest.approx(1.01)


def test_power_up_time_counts_every_discarded_row_and_one_search_frame():
    assert Channel.power_up_time(rows=128, line=7.5e-6) == pytest.approx(
        (6.1 + 128 * 7.5 + 3.6 + 7.5 + 1.8) * 1e-6)
    assert Channel.power_up_time(rows=2, line=4.35e-6) == pytest.approx((6.1 + 2 * 4.35 + 3.6 + 4.35 + 1.8) * 1e-6)


def test_power_up_timing_follows_the_phase_generator():
    sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
    import phases
    assert halim_model.DARK_FRAME == pytest.approx(phases.FRAME_LENGTH * 1e-6)
    assert halim_model.SEARCH_FRAME == pytest.approx(
        (phases.FRAME_LENGTH - phases.EXPOSURE + phases.TRIM_EXPOSURE) * 1e-6)
    timeline, _ = phases.channel([8e-9, 4e-9])
    marks = dict(timeline.marks)
    frame_start = marks["dark_exposure_start"] + 0.05 - phases.FRAME_LIGHT_ON
    bench = (marks["search_end"] - frame_start) * 1e-6
    assert Channel.power_up_time(rows=2, line=phases.LINE * 1e-6) == pytest.approx(bench)
