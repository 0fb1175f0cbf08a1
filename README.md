# HALIM

HALIM is the global-shutter pixel readout channel of a disposable contact-imaging chip for fluorescence assays, built in IHP SG13G2. Every pixel samples its photodiode onto an in-pixel 1 pF MIM hold capacitor at the same instant. After the sample the capacitor's far plate steps from 0 V to 0.4 V, so the sample switch sees a negative gate-source voltage for the whole hold of up to 1 ms. Each row is read by double sampling into a switched-capacitor charge amplifier with gains of 1, 2, 4 and 8, which drives the 1 pF sampling capacitor of a following ADC. At power-up a successive-approximation search in the dark sets a 6-bit trim DAC so that the dark output sits at vmid (1.8 V).

```
             vdd 3.3 V                                                 vddl 1.2 V
 photodiode    |                                                            |
  (bench) --> halim_pixel x 128 rows -- col --> halim_cdsamp -- out --+--> 1 pF (ADC)
              rst sh plate rs_n vrst=vmid  |      |     ^ gsel[2:0]  |
                                    halim_column  sum                +--> halim_comparator --> halim_lsdn --> cmp
 halim_bias --> vbn vbp vbnc vbpc                 ^                              ^ vmid
                                          halim_trimdac <-- halim_lsup x 9 <-- kit buffers <-- halim_ctrl
                                                 trim[5:0]                                     (SAR trim, gain decode)
```

The analog blocks use sg13_hv MOS on 3.0 to 3.6 V and the logic uses sg13g2_stdcell on 1.08 to 1.32 V, from 0 to 70 C.

## Results

Every figure below comes from simulation of the schematic netlists (no layout is drawn yet), in the CI run listed under Runs. A figure is the worst over the five corners unless a corner is named.

| row | limit | figure | worst at |
|---|---|---|---|
| function_tt: readout gain, trim and two-pixel pattern at tt | 0.70 to 1.00 V/V | 0.798 V/V | tt |
| function: the same at every corner, 8 mismatch samples each | 0.70 to 1.00 V/V | 0.783 to 0.805 V/V | fs_hot, sample 3 |
| offset after trim at gain 1, magnitude | at most 5 mV | 3.9 mV | ff_hot, sample 5 |
| supply current at tt | at most 300 uA | 246 uA | tt |
| hold droop over 1 ms at 70 C | at most 5 mV | 1.28 mV | ff_hot |
| gain at setting 4 | 3.92 to 4.08 | 3.994 to 3.997 | ff_hot |
| settling at gain 4 to 1 mV | at most 200 ns | 376 ns, not met | ss_cold |
| INL at gain 1 | at most 1% | 1.65%, not met | ff_hot |
| noise at the photodiode, estimate | at most 1 mV rms | 0.81 mV rms | ss_cold |
| loop phase margin, four gains and reset | at least 60 deg | 72.5 deg | ff_hot |
| bias start-up | at most 10 us | 0.46 us | ss_cold |
| comparator offset sigma, 30 samples | at most 1 mV | 0.86 mV | tt |

The channel run also prints the figures of the design review. Over the 41 channel runs the trim code lies between 26 and 32 (never 0 or 63), the offset before trim between -6.2 and +0.1 mV, and the full-scale span at gain 1 is 0.63 to 0.64 V. The column source keeps at least 234 mV above saturation at the dark level everywhere except fs_hot, where it keeps only 13 to 57 mV against the 50 mV that the design review asks for. The behavioural model and the logic rows (bench, reset test, flow and timing) are not built yet.

Only a last line of SIGNOFF PASS from `signoff run` signs the design off. The channel is at SIGNOFF OPEN: every row and part that is not met or not built yet stands in [signoff/pending](signoff/pending) with its best figure and the reason, and CI prints that list after every run.

## Blocks

| block | file | contents |
|---|---|---|
| halim_pixel | spice/halim_pixel.spice | hard reset from vrst, NMOS follower with a load that conducts only while sh is high, NMOS sample switch, 1 pF cap_cmim hold with its far plate on plate, PMOS follower in its own well, PMOS row select |
| halim_column | spice/halim_column.spice | 5.1 mm column wire and the 127 idle row selects, as four taps |
| halim_cdsamp | spice/halim_cdsamp.spice | column source, column switch, Cin, switched Cf for gains 1, 2, 4 and 8, reset switch, folded-cascode OTA |
| halim_trimdac | spice/halim_trimdac.spice | 6-bit binary-weighted cap_cmim DAC behind a series capacitor, half-LSB shift |
| halim_comparator | spice/halim_comparator.spice | preamplifier, StrongARM latch and SR latch |
| halim_lsdn, halim_lsup | spice/halim_lsdn.spice, spice/halim_lsup.spice | level shifters from 3.3 V to 1.2 V and back |
| halim_bias | spice/halim_bias.spice | beta multiplier with start-up, four bias lines |
| halim_channel | spice/halim_channel.spice | bias, two pixels, column, amplifier, DAC, comparator, shifters and kit buffers on every logic pin |
| halim_ctrl | rtl/halim_ctrl.sv | SAR trim search and gain decode, run in ngspice through d_cosim and Icarus |

The design review of the plan and the tests that cover each finding are in [doc/design_review.rst](doc/design_review.rst). Design failures met on the way, with cause and fix, are in doc/notes/.

## Running

The project needs:

- `signoff`, the project's sign-off tool, installed on the PATH
- ngspice 45 with the d_cosim code model and Icarus Verilog 13 with its ivlng library for d_cosim
- the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk)
- Python 3 with venv; numpy, scipy, matplotlib and pytest are installed into build/venv from requirements.txt

The main job runs the whole channel at tt, prints the trim result and the read-back pattern, and writes a plot of out to doc/channel_out.png:

    make channel

The tests run the unit tests of the measurement scripts, `signoff run` on every configuration in signoff/, and print the pending list. CI calls this through .ci/run:

    make test

One bench at one corner runs with `make sim-BENCH CORNER=ss_cold` (for example `make sim-settle`). `make phases` rewrites the generated phase files of the frame benches from scripts/phases.py.

![out during the trim search, the dark line and the two-pixel frame at tt](doc/channel_out.png)

## Runs

All runs are of the schematic netlists, on this machine (8 cores).

| run | command | what it gave |
|---|---|---|
| CI | `.ci/run` on a clean clone of commit 9ac131b, with an empty HOME | every figure under Results; `make test` took 22 min 17 s in all, of which `signoff run signoff/halim.toml` spent 1312 s on the specification rows, and ended in SIGNOFF OPEN |
| hold start | `make hold-start` on the bench decks of the same commit | trim search from hold nodes at 0 V and at vdd, tt |

In the CI run, with eight runs sharing the cores, one whole-channel run took the following times (mean over the runs at that corner, then the range).

| corner | runs | mean | range |
|---|---|---|---|
| tt | 9 | 207 s | 187 to 229 s |
| ss_cold | 8 | 198 s | 195 to 204 s |
| ff_hot | 8 | 208 s | 190 to 216 s |
| sf_cold | 8 | 203 s | 195 to 221 s |
| fs_hot | 8 | 196 s | 179 to 206 s |

With two runs sharing the machine (the hold start run) a run at tt took about 160 s.

Recorded results of the design review:

- Hold error at the fall of sh at ss_cold (droop bench, CI run): 0.015 mV, against 1 mV.
- Trim search from hold nodes at 0 V and at vdd at tt (hold start run): code 30 from both, offsets 1.27 and 1.23 mV.
- The comparison of a row read at line 0 and after a 1 ms hold, and the crossing runs of the bias and shifters, are not run yet and stand on the pending list.
