# HALIM

HALIM is the global-shutter pixel readout channel of a disposable contact-imaging chip for fluorescence assays, built in IHP SG13G2. Every pixel samples its photodiode onto an in-pixel 1 pF MIM hold capacitor at the same instant. While the sample is taken the capacitor's far plate sits at 0 V, and afterwards it steps to 0.4 V, so the sample switch sees a negative gate-source voltage for the whole hold of up to 1 ms. Each row is read by double sampling into a switched-capacitor charge amplifier with gains of 1, 2, 4 and 8, which drives the 1 pF sampling capacitor of a following ADC. At power-up a successive-approximation search in the dark sets a 6-bit trim DAC so that the dark output sits at vmid (1.8 V). A second read mode, low-noise mode, samples each row's rewrite while the photodiode is still held in reset, and has a trim code and a coarse offset capacitor of its own.

```
             vdd 3.3 V                                                 vddl 1.2 V
 photodiode    |                                                            |
  (bench) --> halim_pixel x 128 rows -- col --> halim_cdsamp -- out --+--> 1 pF (ADC)
              rst sh plate rs_n vrst=vmid  |      |     ^ gsel[2:0]  |
                                    halim_column  sum                +--> halim_comparator --> halim_lsdn --> cmp
 halim_bias --> vbn vbl vbp vbnc vbpc vbt         ^                              ^ vmid
                                          halim_trimdac <-- halim_lsup x 10 <-- kit buffers <-- halim_ctrl <-- mode
                                          trim[5:0], mode                                (SAR trim per mode, gain decode)
```

The analog blocks use sg13_hv MOS on 3.0 to 3.6 V and the logic uses sg13g2_stdcell on 1.08 to 1.32 V, from 0 to 70 C.

## Operation

A frame resets every photodiode to vrst (vmid, 1.8 V), exposes it, and then samples all pixels together: the plate goes to 0 V and sh is high for 1.5 us, sh falls, and the plate steps back to 0.4 V. Each row is then read in a line of 4.35 us (benches use this short line; a real frame pads it to 7.5 us).

| time in line (us) | event |
|---|---|
| 0 | rs_n low with phi_rst high and phi_col low, then phi_col high at 0.05: Cin follows the held level on the column |
| 0.6, 0.65 | phi_rst low, then phi_col low, so Cin holds the signal level |
| 0.7 to 0.85 | rewrite with the row still selected: plate to 0 V, rst low, sh high |
| 1.15 | rs_n high; the row stays deselected for 1.6 us before the plate steps up, as long as the plate is down in the global sample |
| 2.6, 2.75, 2.85 | sh low, plate to 0.4 V, rst high |
| 3.05, 3.35 | rs_n low, then phi_col high: out = vmid - G (Vreset - Vsignal) |
| 4.15 | strobe (the offset line and the discarded line); the search line strobes six times instead (below) |
| 4.27, 4.32 | phi_rst high and phi_col low, then rs_n high; between lines the amplifier stays in reset |

At power-up the trim search reads one line of each row after a dark frame, with no decision, and then takes all six of its decisions in the first line of one fresh dark frame, so that it sees exactly what a frame's first read sees. That search line is a normal line until phi_col rises. The comparator then strobes 0.6 us later on code 100000, and again every 0.4 us. Each strobe is 50 ns long and the clock rises 10 ns after it falls, so halim_ctrl keeps or clears the bit under test and sets the next one, and the preamp settles on the new code for the rest of the 0.4 us. The search keeps a bit when out stays above vmid, MSB first, and the line ends 0.2 us after the sixth strobe. In the benches' 4.35 us line the search line is 6.15 us long.

| time in search line (us) | event |
|---|---|
| 0 to 3.35 | as in any line, up to phi_col high |
| 3.95, 4.35, 4.75, 5.15, 5.55, 5.95 | strobe high for 50 ns; clk rises 60 ns after each strobe and falls 200 ns later |
| 6.07, 6.12 | phi_rst high and phi_col low, then rs_n high |

The trim DAC is unipolar. Every bottom plate sits at vss while phi_rst is high and moves to vmid when phi_rst falls if its bit is set, and a bit that changes later moves its plate between the same two levels, so a code change inside the line weighs exactly what it weighs at the release. A centring capacitor of 32 units steps from vmid to vss at the release, which puts code 100000 on zero offset. The DAC's series capacitor is 140 units, so the DAC puts 147 fF on sum (47 fF before).

The pixel's NMOS follower sits in an isolated p-well tied to its source, so its gain has no body effect. A 50 nA bleed device on vbl keeps it conducting while sh is low, and the 2 uA load on vbl conducts only while sh is high.

A trickle of about 0.1 uA from vdd, a 0.5/5 um PMOS on vbt, keeps the deselected PMOS follower conducting too. Its source then sits one source-gate voltage above the hold node in every row at every moment, instead of floating and drifting for as long as the row waits, so the drift no longer couples into the hold node and the reselect lift no longer depends on the row's wait. vbt comes from a 1.5 uA diode of fifteen trickle units in halim_bias, so it settles with the other bias lines at power-up.

In low-noise mode (the mode pin high) rst stays high through the whole line, so the rewrite samples the photodiode while the reset switch holds it at vmid. Only the exposure's reset kT/C then remains, and the noise estimate at 70 C falls from 0.63 to 0.48 mV (Results). The rewrite no longer carries the reset switch's turn-off step, which the signal sample still does, so without a correction the dark output at code 100000 sat 73 to 112 mV below vmid (low-noise channel bench before the coarse capacitor was added, three samples at each of the five corners, extracted pixel and amplifier). Four 25.9 fF units on sum in halim_trimdac, whose plate steps from vmid to vss at the release in low-noise mode and rests on vss in standard mode, lift it back by about 92 mV, and the mode pin reaches them through a tenth halim_lsup. halim_ctrl keeps a code for each mode. It searches a mode the first time that mode is used after reset, on the first line of a fresh dark frame read in that mode's timing, because a re-read in low-noise mode carries no turn-off step and would drive the search to code 63. Standard mode stays the default, and the specification's rows are judged in it.

Every bench that runs a pixel carries the column's other 126 rows in halim_column: their trickles on vbt, and their loads, load switches and bleeds on vbl as one lumped front end whose sh and rst follow the global sample, so the kick that the global sample gives vbl is simulated.

## Results

Every figure below comes from the CI run on commit 1692283 listed under Runs, with halim_pixel and halim_cdsamp simulated from their extracted layouts and the other blocks from their schematics. A figure is the worst over the five corners unless a corner is named. Every row of the specification is judged in standard mode.

| row | limit | figure | worst at |
|---|---|---|---|
| function_tt: readout gain, trim and two-pixel pattern at tt | 0.70 to 1.00 V/V | 0.964 V/V | tt |
| function: the same at every corner, 8 mismatch samples each | 0.70 to 1.00 V/V | 0.955 to 0.973 V/V | ss_cold, sample 6 |
| offset after trim at gain 1, magnitude | at most 5 mV | 1.92 mV | ff_hot, sample 5 |
| supply current at tt | at most 300 uA | 287 uA | tt |
| hold droop over 1 ms at 70 C | at most 5 mV | 0.010 to 0.019 mV | tt |
| hold droop, stretch | at most 1 mV | 0.010 to 0.019 mV, met | tt |
| gain at setting 4 | 3.92 to 4.08 | 3.976 to 3.984 | ff_hot |
| settling at gain 4 to 1 mV | at most 200 ns | 134.5 to 189.4 ns | ss_cold |
| INL at gain 1 | at most 1% | 0.49 to 0.67% | ff_hot |
| noise at the photodiode at 70 C, estimate | at most 1 mV rms | 0.627 to 0.633 mV rms | ff_hot |
| loop phase margin, four gains and reset with the column switch closed | at least 60 deg | 72.2 deg | fs_hot |
| bias start-up | at most 10 us | 2.6 to 4.1 us | ss_cold |
| comparator offset sigma, 30 samples (schematic) | at most 1 mV | 0.70 mV | tt |
| model against transistors, gain at setting 4 | at most 1% | 0.0066 to 0.075% | fs_hot |
| the model's own amplifier gain at setting 4 (own row) | 3.92 to 4.08 | 3.980 | tt |
| in-line trim steps against the release (own row, trim_step) | within 2% | 0 to 0.085% | ff_hot |
| preamp at each strobe of the search line (own row, search_settle) | at most 0.25 LSB at ss_cold | 0.025 LSB (0.029 mV) | ss_cold |
| noise in low-noise mode at 70 C, estimate (own row, noise_lownoise) | at most 0.55 mV rms | 0.473 to 0.478 mV rms | ff_hot |
| low-noise readout gain, 8 mismatch samples (own row, lownoise_function) | 0.70 to 1.00 V/V at ff_hot | 0.945 to 0.966 V/V | ff_hot, sample 2 |
| low-noise offset after its own trim (own row, lownoise_offset) | at most 5 mV at ff_hot | 1.70 mV | ff_hot, sample 5 |
| low-noise fine trim code (own row, lownoise_trim_code) | 1 to 62 at ff_hot | 11 to 16 | ff_hot, sample 4 |
| logic testbench failures | 0 | 0 | |
| unknown outputs after reset (Icarus) | 0 | 0 | |
| detailed-route violations of halim_ctrl | 0 | 0 | |
| setup and hold slack, slow corner, 5% derate | at least 0 ns | 9.739 and 0.261 ns | |
| setup and hold slack, fast corner, 5% derate | at least 0 ns | 10.931 and 0.080 ns | |

The rows model_amplifier_gain4, trim_step, search_settle, noise_lownoise, lownoise_function, lownoise_offset and lownoise_trim_code are the project's own. model_amplifier_gain4 holds the model's gain to the limits of the gain row, so that a slip in the drawn amplifier moves a figure of the model as well as the transistors' gain. trim_step (bench/trimstep.sp) closes the loop with halim_cdsamp and its reset switch at gain 1 and compares the code changes 32 to 16, 32 to 48, 0 to 1 and 0 to 32, made 1 us after the release, with the same changes made at the release. Its worst departure rose from 0.011% to 0.085% at ff_hot with the coarse offset capacitor on sum. The same bench gives an LSB of 1.169 to 1.183 mV and a span of +37.4 to +37.9 mV (code 0) and -36.2 to -36.7 mV (code 63) about code 100000. search_settle (bench/searchsettle.sp) holds each code of two searches (32, 48, 40, 44, 42, 43 and 32, 16, 24, 20, 22, 21) for 2 us, strobes 335 ns after each change as the search line does, and refers the preamp's differential output at the strobe, against its final value on the same code, to its input through the preamp's gain of 10.1. noise_lownoise is the noise bench's estimate in low-noise mode: the exposure's reset kT/C, the global sample, the rewrite under reset from .noise of its phase, the column and the amplifier. The three low-noise channel rows run bench/channel_lownoise.sp, the standard channel's twin in low-noise timing, with its own trim search from reset, at ff_hot over 8 samples in CI; the other four corners are in `make lownoise-records` (Runs).

The planted faults are all caught: bias_no_startup and vbt_diode_one_unit (the vbt diode entered as one trickle unit instead of fifteen) fail startup with 140 us, ctrl_decision_bit fails logic_bench with 5526 failures, ctrl_mode_keeps_code (a mode change that keeps the other mode's code) fails it with 261, cdsamp_cf1_unit (the gain-4 feedback unit entered and drawn at 11.91 um) fails gain4 at 4.29 to 4.30 and the model's gain at 4.30, and trimdac_msb_swapping_unit (one MSB unit of the trim DAC left on the swapping rails of the earlier DAC) fails trim_step with 5.9% at every corner.

The droop row is set by leakage alone, because the trickle holds every deselected follower's source. Most of the bench's figure in CI is a numerical floor that the kit's MIM model leaves on a hold node above 1 V; with it taken out, as in the droop sweep below, the droop at 70 C is 2.1 uV boosted and 1.2 to 4.2 uV unboosted (doc/notes/droop-microvolt-floor.md). In CI the droop deck's operating point converges only through ngspice's transient fallback, which signoff notes; the hold nodes are written by the bench's own samples long before the hold window opens.

The noise stretch row is missed and gates nothing: 0.633 mV rms against 0.6 mV in standard mode. Two hard resets on the 28 fF photodiode node (0.58 mV at 70 C) and the two hold samples already give at least 0.61 mV. The coarse offset capacitor did not move the estimate at any corner. Low-noise mode gives 0.473 to 0.478 mV on the same run, with 0.41 mV of it the exposure's one reset, but the specification judges standard mode.

The supply row counts what a 128-row column draws: the 128 trickles (12.8 uA at tt), the 128 bleeds (6.4 uA), the vbt diode (1.5 uA) and vbl's diode at 5 uA. At ff_hot the channel reaches 400 uA; the row is judged at tt only.

The trim DAC's larger series capacitor puts 147 fF on sum, 100 fF more than before, and the settling row moved from 183 to 188 ns at ss_cold. Part of that is the bench itself: the latch shunt on the DAC's MIM units drained its series node in the earlier runs and flattered settle and gain4, and these benches now run with a 10 TOhm shunt (doc/notes/trimdac-series-node-shunt.md). Gain at setting 4 reads 3.976 to 3.984, against 3.973 to 3.980 before, and the loop's margin 72.0 deg, against 70.9. The low-noise mode's coarse offset capacitor adds 104 fF on sum: settling at ss_cold went from 187.9 to 189.4 ns and the loop's margin from 72.0 to 72.2 deg.

The channel run also prints the figures of the design review. Over the 41 channel runs the trim code lies between 17 and 28 (never 0 or 63), the untrimmed offset (offset_before_mv, read at the search line's first strobe on code 100000) between -18.7 and -4.2 mV, within 60% of the DAC's span, and offset_signed_mv between -0.82 and +1.92 mV with a mean of +0.29 mV. The trim ends 0 to 1 LSB above the comparator's threshold (see Logic), which is why the mean is positive. The one-line search reads out with less of its slow tail after phi_col rises than the offset line does, because its later strobes come 1.0 to 2.6 us after phi_col rises and the offset line's comes at 0.8 us, so it can end one code higher than the six-frame search (see Runs). The full-scale span at gain 1 is 0.755 to 0.769 V. The column source keeps at least 270 mV above saturation at the dark level (fs_hot, sample 2). After the power-up frame out stays between 1.05 and 1.94 V. Its top is a short kick of up to 0.15 V above vmid when Cin meets the column at the start of a reset read, and the lowest level is the full-scale pixel at gain 1.

In low-noise mode at ff_hot (8 runs) the untrimmed offset at code 100000 lies between -26.3 and -18.5 mV with the coarse capacitor in place, the search ends on codes 11 to 16, and offset_signed_mv lies between -1.34 and +1.70 mV. out reaches 2.04 V, 0.10 V above the standard mode's top of 1.94 V, which is about the coarse capacitor's lift of 92 mV at the release. The same bench at the five corners (`make lownoise-records`, under Runs) meets all three rows at every corner, with codes 11 to 48.

Only a last line of SIGNOFF PASS from `signoff run` signs the design off. Every row and part that is not met stands in [signoff/pending](signoff/pending) with its best figure and the reason, and CI prints that list after every run. The datasheet, with the error budget and the hold capacitor's sizing, is [doc/datasheet.md](doc/datasheet.md).

## Blocks

| block | file | contents |
|---|---|---|
| halim_pixel | spice/halim_pixel.spice, layout/halim_pixel.py | hard reset from vrst, NMOS follower in an isolated p-well with a 50 nA bleed and a 2 uA load on vbl that conducts only while sh is high, NMOS sample switch, 1 pF cap_cmim hold with its far plate on plate, 30/0.5 um PMOS follower in its own well, PMOS row select, 0.1 uA trickle on vbt into the follower's source |
| halim_column | spice/halim_column.spice | 5.1 mm column wire and the other 126 rows: their row selects, followers and trickles as four taps, and their pixel front ends (reset, NMOS follower, bleed, load switch and load) as one lumped copy on vbl, driven from a bench photodiode node |
| halim_cdsamp | spice/halim_cdsamp.spice, layout/halim_cdsamp.py | 60 uA column source, column switch, Cin, switched Cf for gains 1, 2, 4 and 8, reset switch, folded-cascode OTA, 2.4 pF MIM decoupling on each bias line |
| halim_trimdac | spice/halim_trimdac.spice | 6-bit binary-weighted cap_cmim DAC behind a 140-unit series capacitor, unipolar bottom plates (vss in reset, vmid once released if the bit is set), 32-unit centring capacitor stepping the other way, and the low-noise mode's 104 fF coarse offset capacitor on sum |
| halim_comparator | spice/halim_comparator.spice | preamplifier with rhigh loads and an output clamp, StrongARM latch and SR latch |
| halim_lsdn, halim_lsup | spice/halim_lsdn.spice, spice/halim_lsup.spice | level shifters from 3.3 V to 1.2 V and back |
| halim_bias | spice/halim_bias.spice | beta multiplier with start-up, six bias lines including vbl for the pixel loads and vbt for the pixel trickles |
| halim_channel | spice/halim_channel.spice | bias, two pixels, column, amplifier, DAC, comparator, shifters and kit buffers on every logic pin, including the mode pin |
| halim_ctrl | rtl/halim_ctrl.sv | SAR trim search with a code for each read mode, and gain decode, run in ngspice through d_cosim and Icarus |
| model | model/halim_model.py, model/characterise.py, model/decks/ | behavioural model of the channel and the block runs that feed it |

The design review of the plan and the tests that cover each finding are in [doc/design_review.rst](doc/design_review.rst). Design failures met on the way, with cause and fix, are in doc/notes/.

## Model

model/halim_model.py is the channel written as its equations: the photodiode's conversion on its own capacitance, the pixel's transfer from pd to the column, the hold capacitor's kT/C and leakage droop, the charge amplifier's gain Cin/Cf / (1 + 1/(A beta)) with beta = Cf / (Cin + Cf + Cs), the trim step, the code of zero trim charge and an in-line code change against the same change at the release, the power-up time to a trimmed channel, the noise terms of both read modes and the settling of a column step through a slew-limited amplifier. It carries what CI cannot run on transistors: the transfer curve at every gain, the photon transfer curve with shot noise, full well, read noise and dynamic range, the last three and the photon transfer curve for each read mode.

Every parameter comes from short runs of the blocks at the corner being judged, which model/characterise.py writes from the decks in model/decks/ and runs through signoff's header and netlist (`signoff sim ... model`, the extracted pixel and amplifier):

| deck | analysis | parameters |
|---|---|---|
| pixel | AC, DC sweep, .noise | photodiode capacitance, NMOS follower transfer, noise sampled on the hold capacitor with rst low and, for low-noise mode, with rst high |
| leak | AC, DC with the hold node driven | hold and plate capacitance, the boost, leakage of the held levels with and without the boost |
| read | DC sweep, AC, .noise | PMOS follower transfer, column bandwidth, noise on Cin and at the output at every gain |
| sample | transient per pd level | column level when Cin takes the signal, after a read, the float, the global sample, the plate step and the reselect |
| loop | AC at eight output levels | the OTA's open-loop gain against output level, closed-loop bandwidth at gain 4 |
| caps | AC with sum, col and out driven | Cin, Cf and the total on sum at every gain setting |
| step | transient | output slew at gain 4 |
| trim | transient | trim DAC charge at the release for codes 0, 32 and 63, and for code 0 changed to 63 after the release |

The same command then reads one row at gain 4 on transistors, dark and lit with the same history (model/decks/gain4.sp, a run apart from the parameter runs), and prints model.gain4_error_pct, the model's gain against the transistors' for the same photodiode levels. It exits non-zero when any simulation or measure fails. `make model-records` runs it at the five corners and writes doc/model_corners.md and the two curves below. The design failures met on the way are in doc/notes/model-input-capacitance-per-gain.md and doc/notes/model-reselection-kick.md.

![transfer curve](doc/transfer_curve.png)
![photon transfer curve](doc/photon_transfer.png)

## Logic

rtl/halim_ctrl.sv runs the trim search and decodes the gain. Three command benches check it, each once with no analog corner:

- bench/logic/halim_ctrl_tb.sv, a self-checking testbench around a behavioural model of the trim loop (modelled offset for each mode, unipolar DAC step with its zero on code 32, comparator offset). It runs every one of the 64 codes at three points of each code's bin and three DAC and comparator settings, offsets beyond both ends, the discarded line with cmp at 0 and 1, the forced gain during the search, the gain decode, done and a reset in mid-search. For the modes it covers power-up in low-noise mode, a change from standard to low-noise after the standard search and back, a return to a mode that has its code, the discarded line in one mode and the search in the other, and mode changes in mid-search, and it checks at every clock edge that trim never shows the other mode's code. It prints failures.
- bench/logic/halim_ctrl_reset_tb.sv, an Icarus reset test that counts any X or Z on an output during and after reset, with the mode pin at either level.
- scripts/logic_flow.py, which runs the stock OpenROAD flow (ORFS, platform ihp-sg13g2, flow/halim_ctrl/) at a 20 ns clock with a 5% derate, repairs at the slow and the fast corner, and times the routed block with OpenSTA at each corner alone. It prints the detailed-route violations and the worst setup and hold slack at each corner.

Clock-tree synthesis runs without dummy loads, whose undriven outputs the timing check refuses as unannotated (doc/notes/cts-dummy-loads.md). The search keeps a bit while out stays above vmid, so it ends on the highest code that still leaves out above the comparator's threshold: the trimmed output lies 0 to 1 LSB above it, not half an LSB either way.

## Layout

Each drawn block is a klayout.db script that places the kit's PCells one at a time and writes build/gds/CELL.gds (`make gds`). Its own configuration (signoff/halim_pixel.toml, signoff/halim_cdsamp.toml) checks DRC, LVS and one row on the extracted block, and signoff/halim.toml simulates both blocks from their extracted layouts in every bench.

- halim_pixel is 40 by 40 um, the array's pitch. The hold capacitor lies over the transistors, and the left 12 um are kept clear for the photodiode. The follower sits in the kit's 8 by 8 um isolbox. signoff's LVS cannot match the isolbox itself, so the schematic leaves it out (see the pending list and doc/notes/isolated-pwell-lvs.md). The trickle lies below the PMOS follower in an n-well of its own on vdd, 1.8 um from the follower's well, and vbt is a sixth Metal3 column line at x = 32.7 um, beside vbl.
- halim_cdsamp is about 345 by 165 um. Cin and Cf are 16 unit capacitors in a 4 by 4 common-centroid array inside a ring of dummies, the summing node runs on TopMetal1 only, the input pair is interleaved in ABBA groups, and the four decoupling capacitors lie over the OTA with a Metal4 shield under the vbp plate.
- The planted layout fault (tests/faults/pixel_hold_via.patch) leaves out the via on the hold node, and LVS catches it.

![halim_pixel layout](doc/halim_pixel_layout.png)
![halim_cdsamp layout](doc/halim_cdsamp_layout.png)

## Running

The project needs:

- `signoff`, the project's sign-off tool, installed on the PATH
- ngspice 45 with the d_cosim code model and Icarus Verilog 13 with its ivlng library for d_cosim
- the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk)
- KLayout's Python module and the kit's PCells, through `$PYTHON_EXE` (default /opt/eda/bin/python3), for the layout scripts
- Python 3 with venv; numpy, scipy, matplotlib and pytest are installed into build/venv from requirements.txt
- OpenROAD, Yosys and OpenSTA on the PATH and the OpenROAD flow scripts under `$FLOW_HOME`, for the logic flow

The main job runs the whole channel at tt, prints the trim result and the read-back pattern, and writes a plot of out to build/channel_out.png (`make plots` refreshes the datasheet's copy, doc/channel_out.png):

    make channel

The tests build both layouts, run the unit tests of the measurement scripts and the phase generator, `signoff run` on every configuration in signoff/, and print the pending list. CI calls this through .ci/run:

    make test

On 8 cores the whole CI run takes 27 min 21 s, and `make test` inside it 27 min 4 s of wall time and 11,212 CPU-seconds (user 11,135 s and system 77 s, as bash's `time` prints them), against 26 min 22 s and 10,534 CPU-seconds before low-noise mode. A 2-core machine needs at least 94 minutes for it. Low-noise mode adds 678 CPU-seconds in all, against about 900 in the architecture's section "CI time": its 8 channel runs at ff_hot took 136 to 153 s each (1,171 s) and the new logic fault a few seconds, while the 41 standard channel runs took 116 to 147 s each. The channel run simulates 50.8 us, where the six-frame search simulated 88.75 us. On one run at tt each, side by side on this machine, it took 129 CPU-seconds against 191.

`make search-compare` runs the one-line search and the search on six fresh dark frames (bench/compare.toml, bench/channel_frames.sp) on the same netlists and seeds at tt, ss_cold and ff_hot over three samples each, and writes doc/search_compare.md. `make lownoise-records` runs the low-noise channel bench at all five corners over 8 fixed-seed samples each and writes doc/lownoise_records.md; CI runs it at ff_hot alone. `make gain-records` runs the settle bench at gains 1, 2, 4 and 8 in both read modes and the channel benches of both modes read at each gain after their gain-1 trim, at five corners without mismatch, and writes doc/gain_records.md. `make model` runs the model bench at one corner (CORNER=tt by default), `make model-records` at all five with its table and curves, and `make plots` writes the droop and settling plots of the datasheet. `make logic-bench`, `make logic-reset` and `make logic-flow` run the logic checks by themselves.

One bench at one corner runs with `make sim-BENCH CORNER=ss_cold` (for example `make sim-settle`). `make phases` rewrites the generated phase files of the frame benches from scripts/phases.py. `make records` runs the checks that CI leaves out (listed under Runs) through bench/records.toml, which adds two crossed corners and the hold bench to the sign-off configuration.

## Runs

All runs are on this machine (8 cores). halim_pixel and halim_cdsamp are simulated from their extracted layouts in every run below, and the other blocks from their schematics.

| run | command | what it gave |
|---|---|---|
| CI | `.ci/run` on a clean clone of commit 1692283, with an empty HOME and shared/ beside it | every figure under Results. `signoff run signoff/halim.toml` passed all 27 specification and project items in 1298 s (41 channel runs of 116 to 147 s each, 8 low-noise channel runs of 136 to 153 s) and all seven planted faults in 296 s, and ended in SIGNOFF PASS, as did halim_pixel and halim_cdsamp. The whole run took 27 min 21 s on 8 cores, and `make test` 11,212 CPU-seconds. The CI run before low-noise mode, on commit 1ec17a2, took 26 min 22 s and 10,534 CPU-seconds |
| low-noise records | `make lownoise-records` on the tree committed as 1692283 (40 runs, about 14 minutes) | doc/lownoise_records.md: the low-noise channel at five corners over 8 samples each, every row met |
| gain records | `make gain-records GAIN_JOBS=8` on the tree committed as 1692283; its settle runs were rerun with the committed settle deck after the first low-noise run at sf_cold and gain 8 stopped (design note "The settle deck in low-noise mode stopped at sf_cold and gain 8") | doc/gain_records.md: settling and the dark offset after a gain-1 trim at every gain in both modes, five corners, no mismatch |
| channel run, before and after | `signoff sim signoff/halim.toml channel --corner tt --samples 0` on commits 87ac815 and 1ec17a2, side by side | 88.75 us simulated in 191 CPU-seconds (six-frame search, earlier DAC) against 50.8 us in 129 CPU-seconds |
| search comparison | `make search-compare` on commit f940d45, with the 10 TOhm shunt that the channel decks now carry | doc/search_compare.md, below |
| model records | the five corners of `make model-records` run side by side on the tree committed as 1692283, then model/report.py as that target runs it | doc/model_corners.md and the two model curves, both read modes |
| plots | `make plots` on commit 1ec17a2 | doc/droop_time.png, doc/settle_step.png and doc/channel_out.png; the benches gave droop 0.0193 and 0.0128 mV (boosted, not) at ff_hot and settling 187.9 and 160.0 ns at ss_cold and tt |
| droop sweep | `make droop-sweep HOLD_CAPACITOR=9` on commit 5479f00 (122 s) | doc/droop_sweep.md, doc/droop_temperature.png and doc/droop_hold_time.png, below |
| records | `make records` on commit 5479f00, each line run once (9 min 31 s) | the table below |

Runs outside CI (`make records`), on the netlists and benches of commit 5479f00. They were not rerun with the unipolar trim DAC and the one-line search; the trim DAC enters them only as a load on sum at a fixed code.

| case | corner | result |
|---|---|---|
| bias start-up | ff, 70 C, vdd 3.0 V | 2.90 us, met |
| bias start-up | ss, 0 C, vdd 3.6 V | 3.74 us, met |
| gain at setting 4, cap wcs on ff MOS | ff, 70 C, 3.6 V | 3.976, met |
| settling, cap wcs on ff MOS | ff, 70 C, 3.6 V | 165 ns, met |
| gain at setting 4, cap bcs on ss MOS | ss, 0 C, 3.0 V | 3.976, met |
| settling, cap bcs on ss MOS | ss, 0 C, 3.0 V | 142 ns, met |
| comparator offset sigma, 30 samples | ss_cold | 0.62 mV, met |
| comparator offset sigma, 30 samples | ff_hot | 0.90 mV, met |
| level shifters | sf_cold (sf, 0 C, vdd 3.6 V, vddl 1.08 V) | delay 2.39 ns up, 0.33 ns down, outputs at the rails |
| level shifters | fs_hot (fs, 70 C, vdd 3.0 V, vddl 1.32 V) | delay 2.71 ns up, 0.44 ns down, outputs at the rails |
| dark and half-scale row read 1 ms after the sample against the first row | ss_cold | 0.021 mV lower and 0.009 mV lower |
| the same | ff_hot | 0.015 mV lower and 0.062 mV higher |
| a dark row read a second time right after its first read (rewrite_dark_mv) | ss_cold, ff_hot | 5.16 and 16.1 mV higher, so the trim reads a fresh dark frame |
| follower's source-gate voltage at the rewrite's reselect, short of its settled value (psg_short_mv) | ss_cold, ff_hot | 0.059 and 0.085 mV |
| hold node current by path (leak_paths, pixel schematic) | ff_hot | see the datasheet's section on the hold capacitor |

The shifter crossings are the sf_cold and fs_hot corners themselves, so CI runs them too, though the shifters bench has no limit row. The hold bench runs without a shunt, with gmin at 1e-18 and ngspice's default abstol (doc/notes/hold-bench-operating-point.md). It prints droop_held_mv, the late row's own hold-node change over the 1 ms wait, which is 0.009 mV at ss_cold and 0.012 mV at ff_hot, so the bench's settings hide no drift. Before vbl's diode was doubled to 5 uA, the first row read 0.52 mV off at ss_cold, because its rewrite fell in vbl's recovery from the other rows' loads switching off.

The droop sweep takes out the numerical floor that the kit's MIM model leaves at a few uV (doc/notes/droop-microvolt-floor.md) by raising the hold capacitor's series resistance to 10 Ohm, and finds the capacitor in the extracted pixel by its instance number (9 in the netlist that Magic extracts from the present layout). On the extracted pixel the boosted droop over 1 ms is 0.5 to 0.8 uV from 0 to 27 C and 2.1 uV at 70 C, and the unboosted one 1.0 to 1.3 uV and 1.2 to 4.2 uV. It grows linearly with the hold time.

![droop against temperature](doc/droop_temperature.png)
![droop against hold time](doc/droop_hold_time.png)

The one-line search and the six-frame search, both on the unipolar DAC with the same netlists and seeds (`make search-compare`, three samples at each of tt, ss_cold and ff_hot, pixel and amplifier extracted), never end more than one code apart. Five of the nine pairs agree, and in the other four the one-line search ends one code higher. Its untrimmed offset at the first strobe reads 0.13 mV lower, because that strobe comes 0.6 us after phi_col rises instead of 0.8 us, while its last decisions come 1.8 to 2.6 us after it, when the slow tail of out after phi_col rises has gone. In the channel run at tt on commit 1ec17a2 (the before-and-after run under Runs, pixel and amplifier extracted) that tail decays with a time constant of about 0.3 us and leaves about 0.2 mV at 0.8 us. The offset line reads at 0.8 us, so a one-line trim ends up to one LSB lower there than a six-frame trim would.

| corner | sample | code, one line | code, six frames | offset after trim, one line (mV) | six frames (mV) |
|---|---|---|---|---|---|
| tt | 1, 2, 3 | 26, 25, 24 | 26, 25, 23 | -0.50, +2.13, +0.56 | -0.48, +2.07, +1.76 |
| ss_cold | 1, 2, 3 | 28, 27, 26 | 28, 27, 25 | -0.20, +1.95, +0.50 | -0.19, +1.95, +1.65 |
| ff_hot | 1, 2, 3 | 22, 20, 19 | 21, 19, 19 | -1.51, +2.20, +0.81 | -0.51, +3.46, +0.87 |

`make hold-start` runs the channel at tt with the hold nodes starting at 0 V and at vdd. On commit 1ec17a2 both runs ended at code 24 with an offset after trim of +0.5 mV (untrimmed -9.0 mV in both). `make plots` on the same commit gave the plot below (code 24, offset -9.0 mV before the trim and +0.5 mV after, readout gains 0.953 and 0.964). The six decisions sit at 23.3 to 25.3 us, in the first line after the second frame.

![out during the trim search, the dark line and the two-pixel frame at tt](doc/channel_out.png)
