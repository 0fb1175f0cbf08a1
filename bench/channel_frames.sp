HALIM channel: power-up trim on six fresh dark frames, fresh dark frame and a two-pixel readout at gain 1
.include channel_frames_phases.inc
.include lib/channel_run.inc
.end
