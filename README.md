# HALIM

HALIM is the global-shutter pixel readout channel of a disposable contact-imaging chip for fluorescence assays, built in IHP SG13G2. Every pixel samples its photodiode onto an in-pixel 1 pF MIM hold capacitor at the same instant. While the sample is taken the capacitor's far plate sits at 0 V, and afterwards it steps to 0.4 V, so the sample switch sees a negative gate-source voltage for the whole hold of up to 1 ms. Each row is read by double sampling into a switched-capacitor charge amplifier with gains of 1, 2, 4 and 8, which drives the 1 pF sampling capacitor of a following ADC. At power-up a successive-approximation search in the dark sets a 6-bit trim DAC so that the dark output sits at vmid (1.8 V).

```
             vdd 3.3 V                                                 vddl 1.2 V
 photodiode    |                                                            |
  (bench) --> halim_pixel x 128 rows -- col --> halim_cdsamp -- out --+--> 1 pF (ADC)
              rst sh plate rs_n vrst=vmid  |      |     ^ gsel[2:0]  |
                                    halim_column  sum                +--> halim_comparator --> halim_lsdn --> cmp
 halim_bias --> vbn vbl vbp vbnc vbpc             ^                              ^ vmid
                                          halim_trimdac <-- halim_lsup x 9 <-- kit buffers <-- halim_ctrl
                                                 trim[5:0]                                     (SAR trim, gain decode)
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
| 4.15 | strobe (trim lines); the output has settled long before |
| 4.27, 4.32 | phi_rst high and phi_col low, then rs_n high; between lines the amplifier stays in reset |

At power-up the trim search reads one line of each row after a dark frame, with no decision, and then takes each of its six decisions on the first line after a fresh dark frame, so that it sees exactly what a frame's first read sees. The search keeps a bit when out stays above vmid, MSB first from code 100000.

The pixel's NMOS follower sits in an isolated p-well tied to its source, so its gain has no body effect. A 50 nA bleed device on vbl keeps it conducting while sh is low, and the 2 uA load on vbl conducts only while sh is high.

## Results

Every figure below comes from the CI run listed under Runs, with halim_pixel and halim_cdsamp simulated from their extracted layouts and the other blocks from their schematics. A figure is the worst over the five corners unless a corner is named.

| row | limit | figure | worst at |
|---|---|---|---|
| function_tt: readout gain, trim and two-pixel pattern at tt | 0.70 to 1.00 V/V | 0.964 V/V | tt |
| function: the same at every corner, 8 mismatch samples each | 0.70 to 1.00 V/V | 0.954 to 0.971 V/V | ss_cold, sample 1 |
| offset after trim at gain 1, magnitude | at most 5 mV | 1.92 mV | fs_hot, sample 1 |
| supply current at tt | at most 300 uA | 261 uA | tt |
| hold droop over 1 ms at 70 C | at most 5 mV | 0.13 to 1.84 mV | ss_cold |
| gain at setting 4 | 3.92 to 4.08 | 3.973 to 3.980 | ff_hot |
| settling at gain 4 to 1 mV | at most 200 ns | 129 to 183 ns | ss_cold |
| INL at gain 1 | at most 1% | 0.53 to 0.67% | ff_hot |
| noise at the photodiode at 70 C, estimate | at most 1 mV rms | 0.73 to 0.76 mV rms | ss_cold |
| loop phase margin, four gains and reset | at least 60 deg | 70.9 deg | fs_hot |
| bias start-up | at most 10 us | 2.6 to 4.1 us | ss_cold |
| comparator offset sigma, 30 samples (schematic) | at most 1 mV | 0.80 mV | tt |

The extracted netlists mark their devices as drawn (pre_layout=0), which takes part of the PMOS follower's overlap capacitance out of the model, and that capacitance carries the follower's drift onto the hold node. The droop deck on the pixel schematic gave 3.15 mV at ss_cold (a `signoff sim` run), still within 5 mV. Whether Magic's extraction supplies that overlap instead has not been checked.

The stretch rows are missed: droop 1.84 mV against 1 mV at ss_cold, and noise 0.76 mV rms against 0.6 mV, which two hard resets alone (0.62 mV) put out of reach.

The channel run also prints the figures of the design review. Over the 41 channel runs the trim code lies between 23 and 29 (never 0 or 63), the untrimmed offset (offset_before_mv, on a fresh frame at code 100000) between -9.9 and -2.8 mV, and offset_signed_mv between -1.92 and +1.48 mV with a mean of +0.16 mV. The full-scale span at gain 1 is 0.756 to 0.769 V. The column source keeps at least 260 mV above saturation at the dark level (fs_hot, sample 2). After the power-up frame out stays between 1.06 and 1.95 V. Its top is a short kick of up to 0.15 V above vmid when Cin meets the column at the start of a reset read, and the lowest level is the full-scale pixel at gain 1. Supply current, judged at tt only, reaches 364 uA at ff_hot. The behavioural model and the logic rows (bench, reset test, flow and timing) are not built yet.

Only a last line of SIGNOFF PASS from `signoff run` signs the design off. The channel is at SIGNOFF OPEN: every row and part that is not met or not built yet stands in [signoff/pending](signoff/pending) with its best figure and the reason, and CI prints that list after every run.

## Blocks

| block | file | contents |
|---|---|---|
| halim_pixel | spice/halim_pixel.spice, layout/halim_pixel.py | hard reset from vrst, NMOS follower in an isolated p-well with a 50 nA bleed and a 2 uA load on vbl that conducts only while sh is high, NMOS sample switch, 1 pF cap_cmim hold with its far plate on plate, 30/0.5 um PMOS follower in its own well, PMOS row select |
| halim_column | spice/halim_column.spice | 5.1 mm column wire and the 127 idle row selects, as four taps |
| halim_cdsamp | spice/halim_cdsamp.spice, layout/halim_cdsamp.py | 60 uA column source, column switch, Cin, switched Cf for gains 1, 2, 4 and 8, reset switch, folded-cascode OTA, 2.4 pF MIM decoupling on each bias line |
| halim_trimdac | spice/halim_trimdac.spice | 6-bit binary-weighted cap_cmim DAC behind a series capacitor, half-LSB shift |
| halim_comparator | spice/halim_comparator.spice | preamplifier with rhigh loads and an output clamp, StrongARM latch and SR latch |
| halim_lsdn, halim_lsup | spice/halim_lsdn.spice, spice/halim_lsup.spice | level shifters from 3.3 V to 1.2 V and back |
| halim_bias | spice/halim_bias.spice | beta multiplier with start-up, five bias lines including vbl for the pixel loads |
| halim_channel | spice/halim_channel.spice | bias, two pixels, column, amplifier, DAC, comparator, shifters and kit buffers on every logic pin |
| halim_ctrl | rtl/halim_ctrl.sv | SAR trim search and gain decode, run in ngspice through d_cosim and Icarus |

The design review of the plan and the tests that cover each finding are in [doc/design_review.rst](doc/design_review.rst). Design failures met on the way, with cause and fix, are in doc/notes/.

## Layout

Each drawn block is a klayout.db script that places the kit's PCells one at a time and writes build/gds/CELL.gds (`make gds`). Its own configuration (signoff/halim_pixel.toml, signoff/halim_cdsamp.toml) checks DRC, LVS and one row on the extracted block, and signoff/halim.toml simulates both blocks from their extracted layouts in every bench.

- halim_pixel is 40 by 40 um, the array's pitch. The hold capacitor lies over the transistors, and the left 12 um are kept clear for the photodiode. The follower sits in the kit's 8 by 8 um isolbox. signoff's LVS cannot match the isolbox itself, so the schematic leaves it out (see the pending list and doc/notes/isolated-pwell-lvs.md).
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

The main job runs the whole channel at tt, prints the trim result and the read-back pattern, and writes a plot of out to doc/channel_out.png:

    make channel

The tests build both layouts, run the unit tests of the measurement scripts and the phase generator, `signoff run` on every configuration in signoff/, and print the pending list. CI calls this through .ci/run:

    make test

One bench at one corner runs with `make sim-BENCH CORNER=ss_cold` (for example `make sim-settle`). `make phases` rewrites the generated phase files of the frame benches from scripts/phases.py. `make records` runs the checks that CI leaves out (listed under Runs) through bench/records.toml, which adds two crossed corners and the hold bench to the sign-off configuration.

## Runs

All runs are on this machine (8 cores). halim_pixel and halim_cdsamp are simulated from their extracted layouts in every run below, and the other blocks from their schematics.

| run | command | what it gave |
|---|---|---|
| CI | `.ci/run` on a clean clone of commit 6836cdd, with an empty HOME and shared/ beside it | every figure under Results; the whole run took 24 min 49 s, of which `signoff run signoff/halim.toml` spent 1370 s on the specification rows, and ended in SIGNOFF OPEN for halim and SIGNOFF PASS for halim_pixel and halim_cdsamp |
| records | `make records` (each line run once, on netlists and benches identical to those of the same commit) | the table below |

In the CI run, with the runs sharing the cores, one whole-channel run took the following times (mean over the runs at that corner, then the range).

| corner | runs | mean | range |
|---|---|---|---|
| tt | 9 | 186 s | 178 to 192 s |
| ss_cold | 8 | 171 s | 163 to 182 s |
| ff_hot | 8 | 194 s | 176 to 255 s |
| sf_cold | 8 | 265 s | 233 to 278 s |
| fs_hot | 8 | 212 s | 196 to 225 s |

Runs outside CI (`make records`):

| case | corner | result |
|---|---|---|
| bias start-up | ff, 70 C, vdd 3.0 V | 2.90 us, met |
| bias start-up | ss, 0 C, vdd 3.6 V | 3.74 us, met |
| gain at setting 4, cap wcs on ff MOS | ff, 70 C, 3.6 V | 3.976, met |
| settling, cap wcs on ff MOS | ff, 70 C, 3.6 V | 165 ns, met |
| gain at setting 4, cap bcs on ss MOS | ss, 0 C, 3.0 V | 3.976, met |
| settling, cap bcs on ss MOS | ss, 0 C, 3.0 V | 142 ns, met |
| comparator offset sigma, 30 samples | ss_cold | 0.68 mV, met |
| comparator offset sigma, 30 samples | ff_hot | 1.07 mV, missed (listed as pending; the row is judged at tt) |
| level shifters | sf_cold (sf, 0 C, vdd 3.6 V, vddl 1.08 V) | delay 2.39 ns up, 0.33 ns down, outputs at the rails |
| level shifters | fs_hot (fs, 70 C, vdd 3.0 V, vddl 1.32 V) | delay 2.71 ns up, 0.44 ns down, outputs at the rails |
| dark pixel read 1 ms after the sample against the first line | ss_cold | 9.5 mV lower, so the offset after trim misses 5 mV for such a row |
| the same | ff_hot | 11.7 mV lower, unmet |
| half-scale pixel read 1 ms after the sample against the first line | ss_cold | 6.9 mV lower |
| the same | ff_hot | 9.0 mV lower |

The shifter crossings are the sf_cold and fs_hot corners themselves, so CI runs them too, though the shifters bench has no limit row. The 1 ms hold misses the offset limit for the last rows of a frame. It stands on the pending list, and doc/notes/pmos-follower-float-drift.md gives the cause.

`make hold-start` runs the channel at tt with the hold nodes starting at 0 V and at vdd. It ended at code 27 from 0 V and 26 from vdd, with offsets after trim of 0.1 and 1.1 mV: the sixth decision read within 0.2 mV of vmid in both runs, so the last bit fell either way. `make channel` gave the plot below (code 27, offset -5.7 mV before the trim and 0.1 mV after, readout gains 0.954 and 0.964).

![out during the trim search, the dark line and the two-pixel frame at tt](doc/channel_out.png)
