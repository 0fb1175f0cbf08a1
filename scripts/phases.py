#!/usr/bin/env python3
"""Clock phases for the frame-level testbenches, written as ngspice PWL sources."""

import argparse
import sys

EDGE = 2e-9            # every phase edge
SOURCE_OHMS = 1e3      # phase driver resistance
US = 1e-6

# FRAME TIMING (offsets in us from the frame start)
FRAME_RST_HIGH = 0.0
FRAME_RST_LOW = 0.8
FRAME_LIGHT_ON = 1.2
EXPOSURE = 3.0
SAMPLE_LENGTH = 1.5    # global sh pulse, with the plate at the sampling level
TRIM_EXPOSURE = 0.5    # dark frames of the trim search
FRAME_LENGTH = FRAME_LIGHT_ON + EXPOSURE + 0.1 + SAMPLE_LENGTH + 0.3

# LINE TIMING (offsets in us from the line start)
# The rewrite writes the reset level with the row still selected, so the PMOS
# follower's source starts its float at the same place whatever the previous
# signal was. The row is then deselected as long before the plate steps up as
# the plate is down in the global sample, so both samples age alike.
LINE_PHI_COL_HIGH_SIGNAL = 0.05
LINE_PHI_RST_LOW = 0.6
LINE_PHI_COL_LOW = 0.65
LINE_PLATE_DOWN = 0.7
LINE_RST_LOW = 0.75
LINE_SH_HIGH = 0.85
LINE_DESELECT = 1.15
LINE_PLATE_UP = LINE_DESELECT + SAMPLE_LENGTH + 0.1
LINE_SH_LOW = LINE_PLATE_UP - 0.15
LINE_RST_HIGH = LINE_PLATE_UP + 0.1
LINE_RESELECT = LINE_PLATE_UP + 0.3
LINE_PHI_COL_HIGH = LINE_PLATE_UP + 0.6
LINE_STROBE_HIGH = LINE_PHI_COL_HIGH + 0.8
LINE_STROBE_LOW = LINE_STROBE_HIGH + 0.1
LINE_AMP_RESET = LINE_STROBE_LOW + 0.02
LINE_ROW_OFF = LINE_AMP_RESET + 0.05
LINE = LINE_STROBE_HIGH + 0.2
LINE_CLOCK_LOW = LINE_PHI_COL_HIGH - 0.5   # clk rises at the end of a trim line

# SEARCH LINE
# The six decisions of the trim search share one line. Each strobe is short and
# the clock rises right after the latch has set, so the preamp's outputs, whose
# time constant is about 136 ns while the strobe is high, settle on the new code
# for most of a decision.
SEARCH_FIRST = 0.6     # first strobe after phi_col rises
DECISION = 0.4         # strobe to strobe
STROBE_SHORT = 0.05
CLOCK_AFTER_STROBE = 0.06
CLOCK_HIGH = 0.2


class Phase:
    """A piecewise-linear waveform built from level changes."""

    def __init__(self, name, level, kind="v"):
        self.name = name
        self.kind = kind
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def set(self, time_us, level):
        time = time_us * US
        if level == self.level:
            return
        if time < self.points[-1][0]:
            raise ValueError(f"{self.name}: edge at {time_us} us goes back in time")
        self.points.append((time, self.level))
        self.points.append((time + EDGE, level))

    def spice(self):
        pairs = " ".join(f"{time:.9g} {level}" for time, level in self.points)
        if self.kind == "i":
            return f"Ilight_{self.name} {self.name} 0 PWL({pairs})"  # photocurrent
        return (f"V{self.name} {self.name}_drive 0 PWL({pairs})\n"
                f"R{self.name} {self.name}_drive {self.name} {SOURCE_OHMS:g}")


class Timeline:
    def __init__(self, rows, lownoise=None):
        self.rows = rows
        self.lownoise = bool(lownoise)
        self.phases = {}
        for row in range(rows):
            self.add(f"rst{row}", "{vdd}")
            self.add(f"sh{row}", 0)
            self.add(f"plate{row}", "{vplate}")
            self.add(f"rs{row}_n", "{vdd}")
            self.add(f"pd{row}", 0, kind="i")
        # The column's other rows take part in the frame's reset and global sample only
        self.add("rst_rows", "{vdd}")
        self.add("sh_rows", 0)
        # The amplifier starts in reset with the column switch closed, because
        # sum and the input capacitor have no DC path otherwise
        self.add("phi_rst", "{vdd}")
        self.add("phi_col", "{vdd}")
        self.add("strobe", 0)
        self.add("clk", 0)
        self.add("rst_n", "{vddl}")
        # Only the channel has a mode pin
        if lownoise is not None:
            self.add("mode", "{vddl}" if lownoise else 0)
        self.marks = []
        self.frames = []
        self.lines = []

    def add(self, name, level, kind="v"):
        self.phases[name] = Phase(name, level, kind)

    def __getitem__(self, name):
        return self.phases[name]

    def mark(self, name, time_us):
        self.marks.append((name, time_us))

    def set_mode(self, time_us, lownoise):
        """Mode change between lines, seen by the logic and the coarse offset."""
        self["mode"].set(time_us, "{vddl}" if lownoise else 0)
        self.lownoise = lownoise

    def frame(self, label, start, currents, exposure=EXPOSURE):
        """Global reset, exposure and sample of every row."""
        self["phi_col"].set(start, 0)
        resets = [f"rst{row}" for row in range(self.rows)] + ["rst_rows"]
        for reset in resets:
            self[reset].set(start + FRAME_RST_HIGH, "{vdd}")
            self[reset].set(start + FRAME_RST_LOW, 0)
        light_on = start + FRAME_LIGHT_ON
        light_off = light_on + exposure
        for row, current in enumerate(currents):
            if current:
                self[f"pd{row}"].set(light_on, current)
                self[f"pd{row}"].set(light_off, 0)
        sample = light_off + 0.1
        for row in range(self.rows):
            self[f"plate{row}"].set(sample, 0)
            self[f"sh{row}"].set(sample, "{vdd}")
            self[f"sh{row}"].set(sample + SAMPLE_LENGTH, 0)
            self[f"plate{row}"].set(sample + SAMPLE_LENGTH + 0.1, "{vplate}")
        self["sh_rows"].set(sample, "{vdd}")
        self["sh_rows"].set(sample + SAMPLE_LENGTH, 0)
        for reset in resets:
            self[reset].set(sample + SAMPLE_LENGTH + 0.2, "{vdd}")
        self.mark(f"{label}_exposure_start", start + FRAME_LIGHT_ON - 0.05)
        self.mark(f"{label}_exposure_end", sample - 0.05)
        self.mark(f"{label}_sample_end", sample + SAMPLE_LENGTH)
        end = start + FRAME_LENGTH - EXPOSURE + exposure
        self.frames.append({"label": label, "start": start, "sample_end": sample + SAMPLE_LENGTH,
                            "end": end, "dark": not any(currents), "lownoise": self.lownoise})
        return end

    def line(self, label, start, row, clocked=False, decisions=0):
        """One double-sampled read of a row, rewriting its reset level. A line
        with decisions strobes and clocks that many times while out holds. In
        low-noise mode the rewrite samples the photodiode with rst still high."""
        select = self[f"rs{row}_n"]
        select.set(start, 0)
        self["phi_col"].set(start + LINE_PHI_COL_HIGH_SIGNAL, "{vdd}")
        self["phi_rst"].set(start + LINE_PHI_RST_LOW, 0)
        self["phi_col"].set(start + LINE_PHI_COL_LOW, 0)
        self[f"plate{row}"].set(start + LINE_PLATE_DOWN, 0)
        if not self.lownoise:
            self[f"rst{row}"].set(start + LINE_RST_LOW, 0)
        self[f"sh{row}"].set(start + LINE_SH_HIGH, "{vdd}")
        select.set(start + LINE_DESELECT, "{vdd}")
        self[f"sh{row}"].set(start + LINE_SH_LOW, 0)
        self[f"plate{row}"].set(start + LINE_PLATE_UP, "{vplate}")
        self[f"rst{row}"].set(start + LINE_RST_HIGH, "{vdd}")
        select.set(start + LINE_RESELECT, 0)
        self["phi_col"].set(start + LINE_PHI_COL_HIGH, "{vdd}")
        if decisions:
            self["clk"].set(start + LINE_CLOCK_LOW, 0)
            strobe = start + LINE_PHI_COL_HIGH + SEARCH_FIRST
            for decision in range(1, decisions + 1):
                self["strobe"].set(strobe, "{vdd}")
                self["strobe"].set(strobe + STROBE_SHORT, 0)
                self["clk"].set(strobe + CLOCK_AFTER_STROBE, "{vddl}")
                self["clk"].set(strobe + CLOCK_AFTER_STROBE + CLOCK_HIGH, 0)
                self.mark(f"{label}_decision{decision}", strobe - 0.01)
                strobe += DECISION
            # the line closes as a plain line closes after its strobe
            extra = strobe - DECISION - (start + LINE_STROBE_HIGH)
        else:
            self["strobe"].set(start + LINE_STROBE_HIGH, "{vdd}")
            self["strobe"].set(start + LINE_STROBE_LOW, 0)
            extra = 0.0
        self["phi_rst"].set(start + extra + LINE_AMP_RESET, "{vdd}")
        self["phi_col"].set(start + extra + LINE_AMP_RESET, 0)
        select.set(start + extra + LINE_ROW_OFF, "{vdd}")
        if clocked:
            self["clk"].set(start + LINE_CLOCK_LOW, 0)
            self["clk"].set(start + LINE, "{vddl}")
        self.mark(f"{label}_start", start)
        self.mark(f"{label}_signal", start + LINE_PHI_COL_LOW - 0.05)
        self.mark(f"{label}_rewrite_end", start + LINE_SH_LOW)
        self.mark(f"{label}_reselect", start + LINE_RESELECT - 0.01)
        self.mark(f"{label}_reset", start + LINE_PHI_COL_HIGH - 0.05)
        self.mark(f"{label}_output", start + extra + LINE_STROBE_HIGH - 0.05)
        self.mark(f"{label}_end", start + extra + LINE)
        self.lines.append({"label": label, "start": start, "end": start + extra + LINE, "row": row,
                           "decisions": decisions, "lownoise": self.lownoise})
        return start + extra + LINE

    def spice(self, header):
        lines = [f"* {header}"]
        lines += [phase.spice() for phase in self.phases.values()]
        for name, time_us in self.marks:
            lines.append(f".param t_{name} = {time_us * US:.9g}")
            lines.append(f".csparam t_{name} = {{t_{name}}}")
        return "\n".join(lines) + "\n"


# SCENARIOS

def power_up(timeline):
    """Logic reset, a dark frame, and every row read once and discarded. Only the
    first of these lines clocks the trim logic, which takes no decision on it."""
    timeline["rst_n"].set(0.1, 0)
    timeline["rst_n"].set(0.6, "{vddl}")
    time = timeline.frame("dark", 1.0, [0, 0])
    time = timeline.line("discard", time, 0, clocked=True)
    return timeline.line("discard1", time, 1)


def search(timeline, time, label="search"):
    """The six decisions on the first line of one fresh dark frame, both read in
    the timeline's present mode. A mode's search needs a frame in its own mode,
    because a re-read in low-noise mode carries no reset turn-off step."""
    time = timeline.frame(label, time, [0] * timeline.rows, exposure=TRIM_EXPOSURE)
    return timeline.line(label, time, 0, decisions=6)


def readout(timeline, time, light):
    """A fresh dark frame for the offset and a lit two-pixel frame."""
    time = timeline.frame("fresh", time, [0, 0])
    time = timeline.line("offset", time, 0)
    time = timeline.frame("lit", time, light)
    time = timeline.line("read0", time, 0)
    return timeline.line("read1", time, 1)


def channel(light, lownoise=False):
    """Power-up, the trim search in the first line of one fresh dark frame, and
    the readout. That line sees what a frame's first read sees, and its first
    decision, at the starting code, gives the untrimmed offset."""
    timeline = Timeline(rows=2, lownoise=lownoise)
    time = power_up(timeline)
    time = search(timeline, time)
    return timeline, readout(timeline, time, light)


def channel_lownoise(light):
    """The channel in low-noise mode from reset: its search, on the first line
    of a fresh dark frame read in low-noise timing, finds the low-noise code."""
    return channel(light, lownoise=True)


def channel_frames(light):
    """The same channel with each decision on the first line of its own fresh
    dark frame, for comparison with the one-line search."""
    timeline = Timeline(rows=2, lownoise=False)
    time = power_up(timeline)
    for decision in range(1, 7):
        time = timeline.frame(f"dark{decision}", time, [0, 0], exposure=TRIM_EXPOSURE)
        time = timeline.line(f"trim{decision}", time, 0, clocked=True)
        timeline.mark(f"search_decision{decision}", dict(timeline.marks)[f"trim{decision}_output"])
    return timeline, readout(timeline, time, light)


def inl(light):
    """A dark frame read once and discarded, then one lit frame of nine pixels
    read in nine lines, as the readout runs after the power-up trim."""
    timeline = Timeline(rows=len(light))
    time = timeline.frame("dark", 0.5, [0] * len(light))
    for row in range(len(light)):
        time = timeline.line(f"discard{row}", time, row)
    time = timeline.frame("lit", time, light)
    for row in range(len(light)):
        time = timeline.line(f"read{row}", time, row)
    return timeline, time


def hold(light, wait_us=1000.0):
    """A dark and a lit pixel read on the first line after the sample and read
    again, and a second pair with the same light read after a hold of wait_us."""
    timeline = Timeline(rows=4)
    time = timeline.frame("dark", 0.5, [0] * 4)
    for row in range(4):
        time = timeline.line(f"discard{row}", time, row)
    currents = [0, 0, light[0], light[0]]
    time = timeline.frame("lit", time, currents)
    time = timeline.line("first_dark", time, 0)
    time = timeline.line("first_lit", time, 2)
    # A second read of each row reads its rewrite, which the trim search would
    # see if it took its decisions on re-reads instead of fresh frames
    time = timeline.line("reread_dark", time, 0)
    time = timeline.line("reread_lit", time, 2)
    sample_end = dict(timeline.marks)["lit_sample_end"]
    time = max(time, sample_end + wait_us)
    time = timeline.line("held_dark", time, 1)
    time = timeline.line("held_lit", time, 3)
    return timeline, time


def model(light):
    """One row read and rewritten, then sampled in a frame with a photocurrent of
    {light}, which the testbench sets, and read in the next line."""
    timeline = Timeline(rows=1)
    time = timeline.line("discard", 0.5, 0)
    time = timeline.frame("lit", time, ["{light}"])
    time = timeline.line("read", time, 0)
    return timeline, time


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scenario", choices=("channel", "channel_lownoise", "channel_frames", "inl", "hold",
                                             "model"))
    parser.add_argument("--light", type=float, nargs="+", default=[],
                        help="photocurrent of each row in A")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    if not args.light and args.scenario != "model":
        parser.error(f"{args.scenario} needs --light")
    scenario = {"channel": channel, "channel_lownoise": channel_lownoise, "channel_frames": channel_frames,
                "inl": inl, "hold": hold, "model": model}[args.scenario]
    timeline, stop = scenario(args.light)
    header = (f"Generated by scripts/phases.py {args.scenario} --light "
              + " ".join(f"{current:g}" for current in args.light)
              + "; do not edit")
    text = (timeline.spice(header) + f".param t_stop = {stop * US:.9g}\n"
            + ".csparam t_stop = {t_stop}\n")
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
