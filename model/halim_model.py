"""Behavioural model of the HALIM channel, built on block-run parameters."""

import numpy as np
from scipy.integrate import solve_ivp

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
GAINS = (1, 2, 4, 8)
MODES = ("standard", "lownoise")

VMID = 1.8              # reset level, OTA reference and dark output
VPLATE = 0.4            # plate readout level; the sampling level is 0 V
FULL_SCALE_PD = 0.8     # photodiode swing at full scale
FULL_SCALE_OUT = 1.0    # output swing at full scale
HOLD_TIME = 1e-3        # longest hold, the last row of a frame
DROOP_LIMIT = 5e-3
SETTLE_BAND = 1e-3

# POWER-UP TIMING
# The bench phases of the trim frames and the search line (scripts/phases.py),
# with the line padded to the array's line time.
ARRAY_ROWS = 128
ARRAY_LINE = 7.5e-6
DARK_FRAME = 6.1e-6     # reset, 3 us exposure, 1.5 us sample and boost
SEARCH_FRAME = 3.6e-6   # the same with a 0.5 us exposure
SEARCH_EXTRA = 1.8e-6   # six decisions 0.4 us apart from 0.6 us, against one strobe at 0.8 us


def gain_error_pct(model, transistors):
    if transistors == 0:
        raise ValueError("transistor gain is zero")
    return 100.0 * (model - transistors) / transistors


def bandwidth_time_constant(frequency, response):
    """First-order time constant from the -3 dB frequency of a low-pass response."""
    magnitude = np.abs(response)
    corner = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < corner)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("response never falls 3 dB below its low-frequency value")
    k = below[0]
    f3db = np.interp(corner, [magnitude[k], magnitude[k - 1]], [frequency[k], frequency[k - 1]])
    return 1.0 / (2 * np.pi * f3db)


def plate_boost(plate_capacitance, hold_capacitance):
    """Hold-node step when the plate goes from its sampling to its readout level."""
    return VPLATE * plate_capacitance / hold_capacitance


def slew_rate(time, voltage):
    return float(np.max(np.abs(np.diff(voltage) / np.diff(time))))


class Pixel:
    """Photodiode, NMOS follower with sample switch, boosted hold and PMOS follower."""

    def __init__(self, p):
        self.pd_capacitance = p["pd_capacitance"]
        self.hold_capacitance = p["hold_capacitance"]
        self.boost = plate_boost(p["plate_capacitance"], p["hold_capacitance"])
        self.sample = self.sample_curve(p["sample_pd"], p["sample_hold"])
        self.signal = self.sample_curve(p["signal_pd"], p["signal_col"])
        self.read = self.sample_curve(p["read_hold"], p["read_col"])
        self.sample_rms = p["sample_rms"]
        self.rewrite_rms = p["rewrite_rms"]
        self.leakage = {"boosted": max(abs(p["leak_dark_boosted"]), abs(p["leak_full_boosted"])),
                        "flat": max(abs(p["leak_dark_flat"]), abs(p["leak_full_flat"]))}

    @staticmethod
    def sample_curve(x, y):
        order = np.argsort(x)
        x, y = np.asarray(x)[order], np.asarray(y)[order]
        return lambda value: np.interp(value, x, y)

    def photodiode(self, electrons):
        """pd level after collecting electrons from the reset level."""
        return VMID - electrons * ELECTRON / self.pd_capacitance

    def column(self, pd):
        """Column level when Cin takes the signal: sampled, boosted, and read after the
        row is selected again. The reselection moves the hold node through the PMOS
        follower's gate, which the DC read transfer alone would miss. The rewritten
        reset level is taken on the same curve."""
        return self.signal(pd)

    def slope(self, curve, x, dx=5e-3):
        return float((curve(x + dx) - curve(x - dx)) / (2 * dx))

    def follower_gain(self, pd=VMID):
        return self.slope(self.sample, pd)

    def signal_gain(self, pd=VMID):
        return self.slope(self.signal, pd, dx=0.05)

    def pmos_gain(self, pd=VMID):
        return self.slope(self.read, float(self.sample(pd)) + self.boost)

    def droop(self, kind="boosted"):
        """Hold-node change over the longest hold from the leakage at the held level."""
        return self.leakage[kind] * HOLD_TIME / self.hold_capacitance


class Amplifier:
    """Charge amplifier: Cin, switched Cf, summing-node capacitance and the OTA's gain."""

    def __init__(self, p):
        self.cin = dict(p["input_capacitance"])
        self.cf = dict(p["feedback_capacitance"])
        self.cs = {gain: p["sum_capacitance"][gain] - self.cin[gain] - self.cf[gain] for gain in GAINS}
        order = np.argsort(p["open_loop_level"])
        self.level = np.asarray(p["open_loop_level"])[order]
        self.inverse_gain = 1.0 / np.asarray(p["open_loop_gain"])[order]

    def open_loop(self, out=VMID):
        return 1.0 / float(np.interp(out, self.level, self.inverse_gain))

    def mean_open_loop(self, start, stop):
        """1/A averaged over the output's travel, which is what the summing node keeps."""
        if abs(stop - start) < 1e-6:
            return self.open_loop(start)
        levels = np.linspace(start, stop, 201)
        return 1.0 / float(np.mean(np.interp(levels, self.level, self.inverse_gain)))

    def ideal_gain(self, gain):
        return self.cin[gain] / self.cf[gain]

    def closed_gain(self, gain, open_loop):
        beta = self.cf[gain] / (self.cin[gain] + self.cf[gain] + self.cs[gain])
        return self.ideal_gain(gain) / (1 + 1 / (open_loop * beta))

    def output(self, gain, column_step):
        """Output for a column step between the two reads, from vmid."""
        out = VMID - self.ideal_gain(gain) * column_step
        for _ in range(4):
            out = VMID - self.closed_gain(gain, self.mean_open_loop(VMID, out)) * column_step
        return out


class Channel:
    def __init__(self, parameters, temp_c):
        self.p = parameters
        self.kelvin = temp_c + 273.15
        self.pixel = Pixel(parameters)
        self.amplifier = Amplifier(parameters)

    # TRANSFER
    def output(self, gain, pd_signal, pd_reset=VMID):
        """Double-sampled output for a signal sample and its rewritten reset."""
        step = self.pixel.column(pd_reset) - self.pixel.column(pd_signal)
        return self.amplifier.output(gain, step)

    def chain_gain(self, gain, pd=VMID):
        """Small-signal gain from the photodiode to the output at a pd level."""
        column_gain = self.pixel.slope(self.pixel.column, pd)
        return column_gain * self.amplifier.closed_gain(gain, self.amplifier.open_loop())

    def pd_range(self, gain):
        """Photodiode swing that reaches full scale at this gain."""
        return min(FULL_SCALE_PD, FULL_SCALE_OUT / self.chain_gain(gain))

    def transfer_curve(self, gain, points=41):
        electrons = np.linspace(0, self.full_well(gain), points)
        pd = self.pixel.photodiode(electrons)
        out = np.array([self.output(gain, level) for level in pd])
        return electrons, out

    def check_gain4(self, t):
        """Transistor and model gain at setting 4 for the same dark and lit pd levels."""
        lit = t["pd_rewrite_lit"] - t["pd_sample_lit"]
        dark = t["pd_rewrite_dark"] - t["pd_sample_dark"]
        swing = lit - dark
        if swing < 0.05:
            raise ValueError(f"the lit pixel's swing {swing:.3g} V is too small")
        measured = (t["out_dark"] - t["out_lit"]) / swing
        model_dark = self.output(4, t["pd_sample_dark"], t["pd_rewrite_dark"])
        model_lit = self.output(4, t["pd_sample_lit"], t["pd_rewrite_lit"])
        return measured, (model_dark - model_lit) / swing

    # NOISE
    def noise_terms(self, gain, mode="standard"):
        """Variances referred to the photodiode, V^2.

        Standard mode rewrites the reset level after rst falls, so the read
        carries two hard resets and two hold samples. Low-noise mode rewrites
        while rst is high, so one reset's kT/C and the global hold sample
        remain, and the rewrite adds the hold node's noise in its own phase,
        reset switch included."""
        follower = self.pixel.follower_gain()
        column = self.pixel.pmos_gain()
        amplify = self.amplifier.closed_gain(gain, self.amplifier.open_loop())
        ktc = BOLTZMANN * self.kelvin / self.pixel.pd_capacitance
        sample = (self.pixel.sample_rms / follower) ** 2
        read = {
            "column": (self.p["column_rms"] / (follower * column)) ** 2,
            "amplifier": (self.p["amplify_rms"][gain] / (follower * column * amplify)) ** 2,
        }
        if mode == "standard":
            return {"reset": 2 * ktc, "hold": 2 * sample, **read}
        if mode == "lownoise":
            rewrite = (self.pixel.rewrite_rms / follower) ** 2
            return {"reset": ktc, "hold": sample, "rewrite": rewrite, **read}
        raise ValueError(f"unknown read mode {mode!r}")

    def read_noise_pd(self, gain, mode="standard"):
        return float(np.sqrt(sum(self.noise_terms(gain, mode).values())))

    def read_noise_electrons(self, gain, mode="standard"):
        return self.read_noise_pd(gain, mode) * self.pixel.pd_capacitance / ELECTRON

    def conversion_gain(self):
        """Volts at the photodiode per electron."""
        return ELECTRON / self.pixel.pd_capacitance

    def full_well(self, gain):
        """Electrons that reach full scale. Low-noise mode's dark offset (the reset
        turn-off step) is left out, because the coarse offset capacitor cancels it
        on the summing node, so both modes share this figure."""
        return self.pd_range(gain) * self.pixel.pd_capacitance / ELECTRON

    def dynamic_range_db(self, gain, mode="standard"):
        return 20 * np.log10(self.full_well(gain) / self.read_noise_electrons(gain, mode))

    def photon_transfer(self, gain, mode="standard", points=60):
        """Mean output signal and its noise against collected electrons (shot noise added)."""
        electrons = np.logspace(0, np.log10(self.full_well(gain)), points)
        signal = np.array([VMID - self.output(gain, self.pixel.photodiode(n)) for n in electrons])
        gain_per_electron = self.chain_gain(gain) * self.conversion_gain()
        read = self.read_noise_electrons(gain, mode) * gain_per_electron
        noise = np.sqrt(read ** 2 + electrons * gain_per_electron ** 2)
        return electrons, signal, noise

    # HOLD CAPACITOR
    def hold_capacitor_for_ktc(self, bits=10, span=FULL_SCALE_OUT):
        """Least C whose kT/C stays a quarter LSB: C >= 12 kT 2^(2B) / V^2."""
        return 12 * BOLTZMANN * self.kelvin * 2 ** (2 * bits) / span ** 2

    def hold_span(self):
        return float(self.pixel.sample(VMID) - self.pixel.sample(VMID - FULL_SCALE_PD))

    def hold_capacitor_for_leakage(self):
        return self.pixel.leakage["boosted"] * HOLD_TIME / DROOP_LIMIT

    # SETTLING
    def time_constants(self):
        column = bandwidth_time_constant(self.p["column_frequency"], self.p["column_response"])
        amplifier = bandwidth_time_constant(self.p["closed_frequency"], self.p["closed_response"])
        return column, amplifier

    def settle_time(self, gain=4, step=FULL_SCALE_OUT):
        """A column step through its own time constant into a slew-limited first-order amplifier."""
        tau_column, tau_amplifier = self.time_constants()
        slew = slew_rate(self.p["step_time"], self.p["step_out"])

        def rate(time, out):
            target = step * (1 - np.exp(-time / tau_column))
            return [np.clip((target - out[0]) / tau_amplifier, -slew, slew)]

        stop = 40 * (tau_column + tau_amplifier) + step / slew
        times = np.linspace(0, stop, 20001)
        solution = solve_ivp(rate, (0, stop), [0.0], t_eval=times, max_step=stop / 4000)
        outside = np.nonzero(np.abs(solution.y[0] - step) > SETTLE_BAND)[0]
        return float(times[outside[-1] + 1]) if len(outside) else 0.0

    # TRIM
    def trim_lsb(self):
        """Output step of one trim code at gain 1, where the search runs."""
        charge = self.p["trim_charge"]
        return abs(charge["63_63"] - charge["0_0"]) / 63 / self.amplifier.cf[1]

    def trim_zero_code(self):
        """Code whose release charge is zero; the centring capacitor puts it at 32."""
        charge = self.p["trim_charge"]
        per_code = (charge["63_63"] - charge["0_0"]) / 63
        return -charge["0_0"] / per_code

    def trim_inline_ratio(self):
        """Code 0 to 63 changed after the release, against the same change at it."""
        charge = self.p["trim_charge"]
        return (charge["0_63"] - charge["0_0"]) / (charge["63_63"] - charge["0_0"])

    @staticmethod
    def power_up_time(rows=ARRAY_ROWS, line=ARRAY_LINE):
        """From a settled bias to a trimmed channel: a dark frame, every row read
        once and discarded, and one fresh dark frame whose first line searches."""
        return DARK_FRAME + rows * line + SEARCH_FRAME + line + SEARCH_EXTRA

    # FIGURES
    def figures(self):
        tau_column, tau_amplifier = self.time_constants()
        figures = {
            "pd_capacitance_ff": self.pixel.pd_capacitance * 1e15,
            "conversion_gain_uv_per_e": self.conversion_gain() * 1e6,
            "follower_gain": self.pixel.follower_gain(),
            "pmos_follower_gain": self.pixel.pmos_gain(),
            "boost_v": self.pixel.boost,
            "pixel_gain": self.pixel.signal_gain(),
            "hold_capacitance_ff": self.pixel.hold_capacitance * 1e15,
            "hold_span_v": self.hold_span(),
            "leakage_boosted_fa": self.pixel.leakage["boosted"] * 1e15,
            "leakage_flat_fa": self.pixel.leakage["flat"] * 1e15,
            "droop_leakage_mv": self.pixel.droop("boosted") * 1e3,
            "droop_leakage_flat_mv": self.pixel.droop("flat") * 1e3,
            "hold_cap_ktc_ff": self.hold_capacitor_for_ktc() * 1e15,
            "hold_cap_ktc_span_ff": self.hold_capacitor_for_ktc(span=self.hold_span()) * 1e15,
            "hold_cap_leakage_ff": self.hold_capacitor_for_leakage() * 1e15,
            "open_loop_gain_db": 20 * np.log10(self.amplifier.open_loop()),
            "tau_column_ns": tau_column * 1e9,
            "tau_amplifier_ns": tau_amplifier * 1e9,
            "slew_v_per_us": slew_rate(self.p["step_time"], self.p["step_out"]) * 1e-6,
            "settle_ns": self.settle_time() * 1e9,
            "trim_lsb_mv": self.trim_lsb() * 1e3,
            "trim_zero_code": self.trim_zero_code(),
            "trim_inline_ratio": self.trim_inline_ratio(),
            "power_up_us": self.power_up_time() * 1e6,
        }
        for gain in GAINS:
            figures[f"input_capacitance_{gain}_ff"] = self.amplifier.cin[gain] * 1e15
            figures[f"feedback_capacitance_{gain}_ff"] = self.amplifier.cf[gain] * 1e15
            figures[f"sum_capacitance_{gain}_ff"] = self.amplifier.cs[gain] * 1e15
            figures[f"amplifier_gain_{gain}"] = self.amplifier.closed_gain(gain, self.amplifier.open_loop())
            figures[f"chain_gain_{gain}"] = self.chain_gain(gain)
            figures[f"read_noise_{gain}_e"] = self.read_noise_electrons(gain)
            figures[f"read_noise_{gain}_uv"] = self.read_noise_pd(gain) * 1e6
            figures[f"full_well_{gain}_e"] = self.full_well(gain)
            figures[f"dynamic_range_{gain}_db"] = self.dynamic_range_db(gain)
        for name, variance in self.noise_terms(1).items():
            figures[f"noise_{name}_uv"] = np.sqrt(variance) * 1e6

        # LOW-NOISE MODE
        for gain in GAINS:
            figures[f"read_noise_lownoise_{gain}_e"] = self.read_noise_electrons(gain, "lownoise")
            figures[f"read_noise_lownoise_{gain}_uv"] = self.read_noise_pd(gain, "lownoise") * 1e6
            figures[f"dynamic_range_lownoise_{gain}_db"] = self.dynamic_range_db(gain, "lownoise")
        for name, variance in self.noise_terms(1, "lownoise").items():
            figures[f"noise_lownoise_{name}_uv"] = np.sqrt(variance) * 1e6
        return figures
