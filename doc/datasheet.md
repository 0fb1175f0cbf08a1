# HALIM readout channel datasheet

HALIM reads one column of a global-shutter pixel array in IHP SG13G2. Every pixel samples its photodiode at the same instant onto an in-pixel 1 pF MIM capacitor whose far plate steps from 0 V to 0.4 V after the sample, so the sample switch holds with a negative gate-source voltage for up to 1 ms. Rows are read one at a time by double sampling into a switched-capacitor charge amplifier with gains of 1, 2, 4 and 8, which drives the 1 pF sampling capacitor of a following ADC. At power-up a successive-approximation search in the dark sets a 6-bit trim DAC on the summing node so that the dark output sits at vmid. A second read mode, low-noise mode, samples each row's rewrite while the photodiode is still in reset, which removes one of the two reset kT/C terms. It has a trim code of its own and a coarse offset capacitor for the offset that this costs.

These are engineering notes. Every figure names the run that made it and says whether it comes from the model, the schematic or an extracted layout. The runs are listed at the end.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply (sg13_hv devices) |
| vddl | supply | 1.08 to 1.32 V | logic supply (sg13g2_stdcell) |
| vss | supply | 0 V | ground |
| vmid | input | 1.8 V | mid-scale reference: reset level of the photodiodes, OTA reference, comparator threshold and dark output |
| pd0, pd1 | analog | 1.0 to 1.8 V | photodiode nodes (the photodiode is a bench model, 25 fF and a photocurrent) |
| rst0, rst1 | input, 0/vdd | | hard reset of the photodiode to vmid, high between samples |
| sh0, sh1 | input, 0/vdd | | sample switch, high for 1.5 us in the global sample and in the rewrite |
| plate0, plate1 | input | 0 V / 0.4 V | far plate of the hold capacitor: 0 V while sampling, 0.4 V while holding |
| rs0_n, rs1_n | input, 0/vdd | | row select, active low |
| phi_rst, phi_col | input, 0/vdd | | amplifier reset and column switch |
| strobe | input, 0/vdd | | comparator strobe, high 50 ns at each of the six decisions of the search line |
| cmp | output, 0/vddl | | comparator decision, high when out is above vmid |
| trim0 to trim5 | input, 0/vddl | | trim DAC code from halim_ctrl |
| mode | input, 0/vddl | | read mode, 0 standard and 1 low-noise; switches the coarse offset capacitor through its own halim_lsup, and goes to halim_ctrl as well |
| gsel0 to gsel2 | input, 0/vddl | | gain select from halim_ctrl: 111, 011, 001, 000 for gains 1, 2, 4, 8 |
| out | output | 0.8 to 1.95 V | channel output; dark at vmid, light drives it down; up to 0.15 V above vmid for a moment when Cin meets the column |
| pd_rows | analog | 1.0 to 1.8 V | photodiode node of the column's other 126 rows, lumped in halim_column (a bench model of 3.15 pF) |
| rst_rows, sh_rows | input, 0/vdd | | reset and sample of the other rows, which take part in the frame's global reset and sample only |

halim_ctrl, the logic beside the channel, has the pins below.

| pin | direction | function |
|---|---|---|
| clk | input | one rising edge at the end of the discarded line, and one 60 ns after each strobe of the search line |
| rst_n | input | asynchronous reset, active low |
| cmp | input | comparator decision |
| mode | input | read mode, set between lines |
| gain[1:0] | input | 00, 01, 10, 11 for gains 1, 2, 4, 8 |
| trim[5:0] | output | trim code of the mode on the mode pin; 100000 after reset and while that mode has no code |
| gsel[2:0] | output | decoded gain, forced to 111 until done |
| done | output | high while the mode on the mode pin has its code |

## Phases

A frame resets every photodiode, exposes it and samples all pixels together.

| time in frame (us) | event |
|---|---|
| 0 | rst high: every photodiode is reset to vmid |
| 0.8 | rst low: exposure starts |
| end of exposure + 0.1 | plate to 0 V and sh high in every pixel |
| + 1.5 | sh low |
| + 0.1 | plate to 0.4 V (the boost) |
| + 0.1 | rst high until the row's rewrite |

In standard mode the rewrite integrates light between rst falling and sh falling, so light that stays on during the read lowers each row's output by that time as a share of the exposure. Keep the light off from the end of the exposure until the last row is read, or make the exposure long against that time. Low-noise mode, which samples the rewrite under reset, is much less affected.

Each row is then read in a line. Benches use a 4.35 us line; a 128-row frame pads it to 7.5 us.

| time in line (us) | event |
|---|---|
| 0 | rs_n low, the amplifier in reset (phi_rst high, phi_col low) |
| 0.05 | phi_col high: Cin follows the held signal on the column |
| 0.6, 0.65 | phi_rst low, then phi_col low: Cin holds the signal |
| 0.7, 0.75, 0.85 | rewrite: plate to 0 V, rst low, sh high |
| 1.15 | rs_n high |
| 2.6, 2.75, 2.85 | sh low, plate to 0.4 V, rst high |
| 3.05, 3.35 | rs_n low, then phi_col high: out = vmid - G (reset - signal) |
| 4.15 to 4.25 | strobe (the discarded line) |
| 4.27, 4.32 | phi_rst high and phi_col low, then rs_n high |

In low-noise mode rst stays high through the whole line, so the edges at 0.75 us and 2.85 us are left out and sh samples the photodiode while the reset switch holds it at vmid. The line is otherwise the same and as long.

At power-up the logic is reset, one dark frame is taken and every row is read once with no decision. One fresh dark frame with a 0.5 us exposure follows, and its first line carries all six decisions, MSB first from code 100000. Each decision keeps a bit when out stays above vmid.

| time in the search line (us) | event |
|---|---|
| 0 to 3.35 | as in any line, up to phi_col high |
| 3.95 + 0.4 k, k = 0 to 5 | strobe high for 50 ns, clk rises 60 ns after the strobe and falls 200 ns later; the next code reaches the DAC within a few ns of the clock |
| 6.07, 6.12 | phi_rst high and phi_col low, then rs_n high |

The trim DAC is unipolar: a bottom plate sits at vss while phi_rst is high and rises to vmid at the release if its bit is set, or later when the bit is set. A code change inside the line therefore moves out by what the same change gives at the release, and the trim_step row holds that within 2%. The preamp's 2/228 um rhigh loads give its outputs a time constant of about 46 ns with the strobe low and about 136 ns with it high, so each decision gets 0.4 us and a short strobe, and the search_settle row holds the preamp within a quarter LSB at each strobe.

From a settled bias to a trimmed channel takes a dark frame (6.1 us), one discarded line per row, the search frame (3.6 us) and the search line, which is 1.8 us longer than a line. For a 128-row array with a 7.5 us line that is 979.0 us, to which the bias start-up adds up to 4.1 us (model's power_up_us; the start-up from the CI run below). The six-frame search it replaces, six fresh frames with a line each, took 53.7 us more. In the channel bench (two rows, 4.35 us lines) the search ends 24.55 us after the dark frame starts.

The search runs in the mode on the mode pin. The first use of the other mode after reset costs that mode's own search: a fresh dark frame (3.6 us) read in that mode's timing, whose first line carries the six decisions and is 1.8 us longer than a line. A mode that has its code takes no decisions, so a return to it costs nothing. halim_ctrl never shows one mode's code in the other mode, and a search left open by a mode change starts again from 100000 the next time that mode is used.

## Read modes

Standard mode is the default, and the specification's rows are judged in it. Its rewrite samples the photodiode after rst has fallen, so both samples of a read carry the reset switch's turn-off step and the step cancels, but their two reset kT/C terms are uncorrelated and add. Low-noise mode keeps rst high while the rewrite is sampled. The reset switch's noise then spreads over the switch's own bandwidth, and the hold node keeps only the part that passes the NMOS follower and the sampling bandwidth, so one reset's kT/C remains, the exposure's.

| term at the photodiode, 70 C | standard | low-noise | unit |
|---|---|---|---|
| reset kT/C on 28 fF | 579 to 580 | 409 to 410 | uV rms |
| global sample on the hold capacitor | 115 to 125 | 115 to 125 | uV rms |
| rewrite on the hold capacitor | 115 to 125 | 102 to 105 (under reset) | uV rms |
| column, sampled on Cin | 102 to 106 | 102 to 106 | uV rms |
| charge amplifier | 146 to 150 | 146 to 150 | uV rms |
| total | 0.627 to 0.633 | 0.473 to 0.478 | mV rms |
| limit | 1 (noise), 0.6 (stretch) | 0.55 (project row noise_lownoise) | mV rms |

The terms are from the noise bench at the five corners, all at 70 C, extracted pixel and amplifier (CI run on commit 1692283). In standard mode the two hold samples are listed as one each, 2^-1/2 of the bench's hold term. The model gives the same split at each corner's own temperature (model_corners.md): read noise at gain 1 falls from 102 to 77 e- rms at tt and the dynamic range rises by 2.5 dB at every gain.

The cost is an offset. The signal sample still carries the turn-off step and the NMOS follower's shift with it, and the rewrite no longer does, so at code 100000 the dark output sits 73 to 112 mV below vmid over the five corners (extracted pixel), beyond the fine DAC's span of about +/-37 mV. A coarse offset capacitor of four 25.9 fF units on sum, inside halim_trimdac, steps from vmid to vss at the release in low-noise mode and lifts out by about 92 mV at gain 1. In standard mode its plate rests on vss, where it still loads sum. The 104 fF moved settling at gain 4 at ss_cold from 188 to 189 ns and the amplifier's noise term by about 1 uV. The turn-off step also differs from pixel to pixel, and in low-noise mode nothing cancels that part, so it is a fixed-pattern offset that the channel's single trim code cannot remove.

| low-noise channel | min | max | unit | limit | source |
|---|---|---|---|---|---|
| readout gain at gain 1 | 0.945 | 0.976 | V/V | 0.70 to 1.00 | make lownoise-records, 40 runs, extracted |
| offset after its own trim, magnitude | | 1.70 | mV | 5 | make lownoise-records, 40 runs, extracted |
| fine trim code | 11 | 48 | | 1 to 62 | make lownoise-records, 40 runs, extracted |
| untrimmed offset at code 100000 | -26.3 | +18.3 | mV | | make lownoise-records, 40 runs, extracted |

Each corner ran 8 fixed-seed samples of pixel and amplifier mismatch (`make lownoise-records`, pixel and amplifier extracted, the other blocks schematic; table by corner in [lownoise_records.md](lownoise_records.md)), and every corner met all three rows. The fine code lies lowest at ff_hot (11 to 16) and highest at ss_cold (41 to 48): the coarse capacitor's lift is nearly the same at every corner while the turn-off step it cancels is largest at ff_hot. CI runs the ff_hot corner alone.

### Settling and offset at each gain

`make gain-records` runs the settle bench at gains 1, 2, 4 and 8 in both modes and reads each mode's channel bench at every gain after its own trim at gain 1, at the five corners without mismatch (pixel and amplifier extracted, the other blocks schematic; full tables in [gain_records.md](gain_records.md)). The ranges below are over the five corners.

| gain | settling, standard (ns) | settling, low-noise (ns) | dark offset, standard (mV) | dark offset, low-noise (mV) |
|---|---|---|---|---|
| 1 | 109.6 to 148.8 | 105.0 to 143.7 | +0.06 to +0.86 | +0.19 to +0.55 |
| 2 | 117.7 to 170.8 | 114.9 to 160.2 | -0.22 to +1.42 | +1.05 to +1.59 |
| 4 | 134.5 to 189.4 | 119.7 to 163.0 | -0.12 to +2.96 | +3.19 to +3.99 |
| 8 | 174.8 to 238.6 | 129.5 to 193.4 | -0.84 to +6.88 | +7.04 to +8.75 |

The specification judges settling at gain 4 and the offset at gain 1 only. At gain 8 settling passes 200 ns at four of the five corners in standard mode, and the trimmed offset of either mode grows with the gain, because a gain-1 trim leaves its 0 to 1 LSB residual to be multiplied. In standard mode the offset at gain 2 to 8 stays within 1.32 mV of gain times the offset at gain 1. In low-noise mode it lies 0.36 to 0.67 mV above that at gain 2 and 3.1 to 6.3 mV above it at gain 8, about (gain - 1) times 0.4 to 0.9 mV. This is consistent with a slow tail of the column's step between the two samples, which in low-noise mode is the reset switch's turn-off step, still unsettled when the offset is read 0.8 us after phi_col rises; the trim absorbs it at gain 1 only. That reading was not checked with a separate run. A trim searched at the gain that is read would remove both parts, and the logic does not do that today: it always searches at gain 1.

In low-noise mode the settle bench switches the coarse capacitor but reads the pixel in standard timing, so nothing cancels the capacitor's lift. Its output waits above vmid by the lift times the gain and ends higher than in standard mode, which is why it settles sooner, and at gain 8 the step that the bench reads 40 ns after the release (0.86 to 0.92 V) falls short of 1 V because the lift has not settled then. Those low-noise runs take a 0.5 ns maximum time step (design note "The settle deck in low-noise mode stopped at sf_cold and gain 8").

## Operating conditions

| item | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vddl | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| vmid | | 1.8 | | V |
| plate readout level | | 0.4 | | V |
| photodiode capacitance (bench model) | 25 | | | fF |
| load on out | | 1 pF and the comparator | | |
| line time | 4.35 (benches) | | 7.5 | us |
| logic clock (flow constraint) | | | 50 | MHz |

The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C, passives wcs), ff_hot (3.6 V, 70 C, passives bcs), sf_cold (3.6 V, vddl 1.08 V, 0 C) and fs_hot (3.0 V, 70 C).

## Electrical characteristics

Minimum and maximum are over the five corners and their mismatch samples, typical is tt. The transistor rows are from the CI run (see Runs), with halim_pixel and halim_cdsamp simulated from their extracted layouts and the other blocks from their schematics ("extracted" below). Model rows are from `make model-records`.

| parameter | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|
| readout gain at gain 1, pd to out, 8 mismatch samples a corner | 0.955 | 0.964 | 0.973 | V/V | 0.70 to 1.00 | CI, channel bench, extracted |
| offset after trim at gain 1, magnitude, 41 runs | 0.03 | 0.49 | 1.92 | mV | 5 | CI, channel bench, extracted |
| supply current, analog and logic | 207 | 287 | 400 | uA | 300 at tt | CI, channel bench, extracted |
| hold droop over 1 ms at 70 C | 0.010 | 0.019 | 0.019 | mV | 5 | CI, droop bench, extracted pixel |
| amplifier gain at setting 4, column to out | 3.976 | 3.980 | 3.984 | V/V | 3.92 to 4.08 | CI, gain bench, extracted |
| settling of a 1 V step at gain 4 to 1 mV | 134 | 161 | 189 | ns | 200 | CI, settle bench, extracted |
| INL at gain 1 over 0.8 V at pd | 0.49 | 0.50 | 0.67 | % | 1 | CI, inl bench, extracted |
| noise at pd, gain 1, 70 C (estimate from .noise) | 0.627 | 0.630 | 0.633 | mV rms | 1 | CI, noise bench, extracted |
| noise at pd in low-noise mode, gain 1, 70 C (estimate) | 0.473 | 0.474 | 0.478 | mV rms | 0.55 (own row) | CI, noise bench, extracted |
| loop phase margin, four gains and reset with the column switch closed | 72.2 | 75.1 | 76.2 | deg | 60 | CI, loop bench, extracted |
| bias start-up, vbt included | 2.6 | 3.2 | 4.1 | us | 10 | CI, startup bench, schematic bias with extracted loads |
| comparator offset sigma, 30 samples | 0.62 | 0.70 | 0.90 | mV | 1 at tt | CI (tt) and make records (ss_cold, ff_hot), schematic |
| model against transistors, gain at setting 4 | 0.007 | 0.053 | 0.075 | % | 1 | CI, model bench, extracted |
| conversion gain at pd | 5.68 | 5.68 | 5.69 | uV/e- | | model |
| full well, gain 1 (0.8 V at pd) | 140.6 | 140.7 | 140.9 | ke- | | model |
| full well, gain 8 (1 V at out) | 22.8 | 22.8 | 23.0 | ke- | | model |
| read noise, gain 1, at the corner's temperature | 97 | 102 | 110 | e- rms | | model |
| read noise, gain 1, low-noise mode | 73 | 77 | 83 | e- rms | | model |
| dynamic range, gain 1 | 62.1 | 62.8 | 63.2 | dB | | model |
| dynamic range, gain 1, low-noise mode | 64.6 | 65.2 | 65.7 | dB | | model |
| dynamic range, gain 8 | 46.5 | 47.1 | 47.5 | dB | | model |
| dynamic range, gain 8, low-noise mode | 49.1 | 49.7 | 50.1 | dB | | model |
| trim step at gain 1 | 1.169 | 1.175 | 1.183 | mV | | CI, trimstep bench, amplifier extracted, DAC schematic |
| trim span about code 100000, code 0 and code 63 | +37.4, -36.2 | +37.6, -36.4 | +37.9, -36.7 | mV | | CI, trimstep bench |
| trim code change in line against the release | 0 | 0.003 | 0.085 | % | 2 (own row) | CI, trimstep bench |
| preamp settling at each strobe of the search line, ss_cold | | | 0.025 | LSB | 0.25 (own row) | CI, searchsettle bench |
| power-up to a trimmed channel, 128 rows, 7.5 us line, from a settled bias | | 979 | | us | | model |

In reset with the column switch open, as between lines, the feedback factor is near 1 and the margin falls below 60 deg; the loop stays stable.

The model's table at every corner and gain is in [model_corners.md](model_corners.md).

![transfer curve](transfer_curve.png)
![photon transfer curve](photon_transfer.png)

The transfer curve is linear to within the INL row above. At gain 1 the full well is set by the 0.8 V photodiode range, and from gain 2 up by the 1 V output range. The photon transfer curve leaves the read-noise floor near 10^4 electrons at gain 1, where shot noise from the 5.7 uV/e- conversion gain takes over.

## Hold capacitor

The hold capacitor must keep its own kT/C below a quarter LSB of a 10-bit conversion, so C >= 12 kT 2^(2B) / V_FS^2. At 70 C and 1 V this is 59.6 fF. At the hold node's own span, which is smaller because of the NMOS follower's gain and the 0.8 V photodiode range (0.79 V, model at tt), it is 96 fF at 70 C (model, ff_hot).

The droop row allows 5 mV over 1 ms, so C >= I_leak t / dV. With the trickle holding every deselected follower's source, the hold node sees leakage alone. On the extracted pixel at ff_hot and 70 C (leak_paths deck, `signoff sim bench/records.toml leak_paths --corner ff_hot --at devices=0 --at hold_capacitor=9` with the levels of an extracted droop run) the worst boosted level draws 1.9 fA, so leakage needs only 0.4 fF for the 5 mV row and 1.9 fF for the 1 mV stretch row.

Neither bound sets the 1 pF. What does is the charge that the pixel's own devices move onto the hold node at each edge: the sample switch's injection, the plate step through the follower's gate and the reselect lift all scale with the ratio of device capacitance to the hold capacitor. The droop bench measures 0.010 to 0.019 mV over 1 ms at 70 C across the five corners (CI, extracted pixel), against 0.13 to 1.84 mV before the trickle. Most of that figure is a numerical floor that the kit's MIM model leaves on a hold node above 1 V (design note "Droop figures below 5 uV were numerical"). With that floor taken out (the bench's hold_rs at 10 Ohm), the droop is 2.1 uV boosted and 4.2 uV unboosted at ff_hot and 70 C and grows linearly with the hold time (`make droop-sweep HOLD_CAPACITOR=9`, extracted pixel, table in [droop_sweep.md](droop_sweep.md)).

![droop against temperature](droop_temperature.png)
![droop against hold time](droop_hold_time.png)

The hold node's current by path, in fA into the node, at ff_hot and 70 C (leak_paths deck). 1 fA is about 1 uV over 1 ms on the 0.93 pF of cap bcs. The extracted rows split only the switch's channel from the junctions, because the extracted devices have no names; the schematic rows (`make records`) split further.

| path | dark, boosted | bright, boosted | dark, unboosted | bright, unboosted | netlist |
|---|---|---|---|---|---|
| held level (V) | 1.509 | 0.581 | 1.112 | 0.185 | extracted |
| sample switch channel | -0.15 | +0.78 | +0.25 | +4.03 | extracted |
| junctions on the hold node | -1.79 | -0.77 | -1.34 | -0.34 | extracted |
| total | -1.93 | +0.01 | -1.09 | +3.69 | extracted |
| sample switch channel, subthreshold | 0.00 | 0.00 | 0.00 | +18.4 | schematic |
| PSP's fixed 1 fS from drain to source | -0.13 | +0.84 | +0.27 | +1.24 | schematic |
| sample switch junction on the hold side | -1.87 | -0.74 | -1.36 | -0.26 | schematic |
| gate currents and the capacitor | 0 | 0 | 0 | 0 | schematic |

Without the boost the bright level's channel sets the droop. The boost cuts its subthreshold current by five orders (18 fA to 40 zA on the schematic, where the unboosted bright level sits 57 mV lower than on the extracted pixel), and what is left is the hold-side junction of the sample switch, which the boost raises a little because it raises the hold node. The fixed 1 fS of the PSP model is no leakage of the device but is in every figure, and at 0 C it is nearly all of the droop. The boost therefore buys a factor of about 2 on the extracted pixel at ff_hot and 70 C, and little below 50 C, where the junction and the model's floor dominate.

The plot below (droop bench at ff_hot, `make plots`, extracted pixel, with the kit's MIM model as in CI) shows the hold nodes over the window. The spike at 41 us is the bench's reference pixel resetting on the shared vrst line; the bench reads only the ends of the window.

![droop against time](droop_time.png)

## Error budget

Each figure is split among the blocks that make it. The block figures come from the model's block runs at the named corner, and the totals from the transistor benches.

### Noise at the photodiode, gain 1

| block | source | tt | ff_hot (70 C) | unit |
|---|---|---|---|---|
| photodiode and reset switch | two hard resets, 2 kT/C on 28 fF | 542 | 580 | uV rms |
| pixel | NMOS follower and sample switch, two samples on the hold capacitor | 133 | 149 | uV rms |
| pixel and column | PMOS follower and column source, sampled on Cin | 91 | 102 | uV rms |
| charge amplifier | OTA and reset, at the output | 134 | 149 | uV rms |
| total, model | | 581 | 625 | uV rms |
| total, noise bench (every corner at 70 C) | | 629 | 633 | uV rms |

The model's columns are at the corner's own temperature, the noise bench's at 70 C at every corner, which is why the tt column differs. The reset term dominates, and with two hard resets it alone is 0.58 mV at 70 C, so the 0.6 mV stretch goal is out of reach in standard mode. Low-noise mode keeps one reset's kT/C and its split is under Read modes. An earlier noise bench took its column and amplifier terms at a collapsed operating point and read 0.73 to 0.76 mV (doc/notes/noise-bench-operating-point.md).

### Droop over 1 ms at 70 C

| block | source | figure | source of figure |
|---|---|---|---|
| pixel, sample switch junction on the hold side | leakage of the boosted hold node | 1.9 uV at ff_hot | leak_paths deck, extracted |
| pixel, sample switch channel | subthreshold and the PSP model's fixed 1 fS | 0.2 to 0.8 uV at ff_hot | leak_paths deck, extracted |
| pixel, PMOS follower | source drift while deselected, through its gate | none: the trickle holds the source | droop bench |
| total, measured | | 0.010 to 0.019 mV at 70 C over the corners in CI, mostly the bench's numerical floor; 2.1 uV at ff_hot with the floor taken out | droop bench, extracted |

### Offset after trim at gain 1

| block | source | figure | source of figure |
|---|---|---|---|
| trim DAC and logic | the search ends 0 to 1 LSB above the comparator threshold | 0 to 1.18 mV | trimstep bench, logic bench |
| search line against the offset line | the later strobes see less of out's slow tail after phi_col rises than the offset line's read at 0.8 us | up to 1 LSB lower at the offset line | `make search-compare` |
| comparator | offset, 3 sigma | 2.1 mV (tt), 2.7 mV (ff_hot) | comparator bench |
| total, measured | | 2.20 mV at most over 41 runs | channel bench |

The trim search keeps a bit while out stays above vmid, so it ends on the highest code that still leaves out above the threshold. The residual is therefore one-sided, 0 to 1 LSB, not the half LSB either way of the offset budget in HALIM architecture, section Budgets. The search line's term has the opposite sign to the search's residual, so together they span -1 to +1 LSB, and the sum of the worst terms stays 3.9 mV at ff_hot, within 5 mV. The channel runs measure at most 2.20 mV. A row read 1 ms after the sample reads within 0.021 mV (ss_cold) and 0.062 mV (ff_hot) of the frame's first row, dark and lit (hold bench with no shunt, `make records`, pixel and amplifier extracted), so every row of a frame keeps the trimmed offset.

### Gain error at gain 1

| block | source | tt | unit |
|---|---|---|---|
| pixel | NMOS and PMOS followers, sample and reselection, pd to column | 0.974 | V/V |
| charge amplifier | Cin/Cf with finite open-loop gain and summing-node capacitance | 0.996 | V/V |
| chain, model | | 0.970 | V/V |
| readout gain, channel bench | | 0.965 | V/V |

## Logic

halim_ctrl is synthesised and routed by the kit's stock OpenROAD flow (scripts/logic_flow.py) at a 20 ns clock with a 5% derate on cell and net delays.

| corner | Liberty | setup slack | hold slack |
|---|---|---|---|
| slow, 1.08 V, 125 C | sg13g2_stdcell_slow_1p08V_125C | 9.739 ns | 0.261 ns |
| fast, 1.32 V, -40 C | sg13g2_stdcell_fast_1p32V_m40C | 10.931 ns | 0.080 ns |

The routed block has no detailed-route violations. The self-checking testbench (bench/logic/halim_ctrl_tb.sv) runs every one of the 64 codes, offsets beyond both ends, the discarded line, the forced gain and its decode, power-up in either mode, mode changes both ways, a return to a mode that has its code and mode changes in mid-search, checks at every clock edge that trim never shows the other mode's code, and ends with no failure. The Icarus reset test finds no unknown output after reset with the mode pin at either level. Clock-tree synthesis runs without dummy loads, whose undriven outputs the timing check refused as unannotated (design note "Clock-tree dummy loads left unannotated drivers"); the block holds 21 flip-flops, a code and a valid flag for each mode among them.

## Runs

| run | command | what it gave |
|---|---|---|
| CI | `.ci/run` on a clean clone of commit 1692283 | every transistor row above, extracted pixel and amplifier, and the low-noise noise split |
| low-noise records | `make lownoise-records` on the tree committed as 1692283 | the low-noise channel table under Read modes |
| gain records | `make gain-records` on the tree committed as 1692283 | settling and offset at each gain in both modes |
| search comparison | `make search-compare` on commit f940d45 | the search line against the six-frame search (README, Runs) |
| model records | the five corners of `make model-records` on the tree committed as 1692283 | the model rows, model_corners.md and the two curves |
| records | `make records` on commit 5479f00 | comparator sigma at ss_cold and ff_hot, the 1 ms hold, the leakage paths on the pixel schematic |
| droop sweep | `make droop-sweep HOLD_CAPACITOR=9` on commit 5479f00 | droop_sweep.md and its two plots, extracted pixel |
| leakage paths, extracted | `signoff sim bench/records.toml leak_paths --corner ff_hot --at devices=0 --at hold_capacitor=9 --at hold_dark=1.1124 --at hold_bright=0.18456 --at boost=0.3961` on commit 5479f00 | the extracted rows of the leakage table |
| plots | `make plots` on commit 1ec17a2 | droop_time.png, settle_step.png and channel_out.png |

![settling step](settle_step.png)

The plot is the settle bench at ss_cold and tt (`make plots`, extracted pixel and amplifier). The model's settling time, a slew followed by the column's and the amplifier's time constants, is 115 to 158 ns over the corners (model records), 14 to 18% below the bench in the CI run on commit 1692283, because it treats both as first-order stages and does not carry the slow tail that the plot shows after the first 200 ns.
