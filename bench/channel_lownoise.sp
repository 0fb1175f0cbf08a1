HALIM channel in low-noise mode: power-up trim in one line of a fresh dark frame read in low-noise timing, fresh dark frame and a two-pixel readout at gain 1
.include channel_lownoise_phases.inc
.include lib/channel_run.inc
.end
