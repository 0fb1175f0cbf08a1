HALIM channel: power-up trim in one line of a fresh dark frame, fresh dark frame and a two-pixel readout at gain 1
.include channel_phases.inc
.include lib/channel_run.inc
.end
