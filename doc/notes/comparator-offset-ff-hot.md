# Comparator offset at ff_hot

## What failed
The comparator bench (`signoff sim`, schematic, 30 fixed-seed mismatch samples) gave an offset sigma of 0.80 mV at tt and 0.68 mV at ss_cold, but 1.07 mV at ff_hot. The specification's limit is 1 mV.

## Cause
We split each sample's offset into the preamplifier's static offset and the rest. The static part comes from two operating points of the same sample with inp at 1.8 V and 1.8005 V, which also give the preamplifier's gain. The rest is what the StrongARM and the SR latch add, divided by that gain. At ff_hot, on the 1/114 um loads:

| part | sigma (mV) |
|---|---|
| whole comparator | 1.07 |
| preamplifier, static | 0.76 |
| rest, referred to inp | 0.74 |

The two parts are uncorrelated (0.01). The preamplifier's gain is 8.8 at ff_hot and 10.1 at tt. The input pair (192 um2 each, 4.5 mV um) accounts for about 0.46 mV, so the rhigh loads carry about 0.6 mV.

The StrongARM part was split by turning off the mismatch of every other device (mm_ok=0) on 15 samples at ff_hot:

| devices with mismatch | sigma (mV) |
|---|---|
| whole StrongARM, inverters and SR latch | 0.69 |
| input pair only | 0.33 |
| latch PMOS only | 0.34 |
| latch NMOS only | 0.29 |
| decision inverters and SR latch only | 0.14 |
| tail, precharge and strobe buffer only | 0.09 |

No one term dominates, so the whole latch core has to grow.

## Attempts
Every sigma below is from the comparator bench with 30 samples. The first row's tt and ss_cold figures are the recorded ones and were not rerun. The channel figures are from the channel bench at tt and ff_hot with no mismatch, with halim_pixel and halim_cdsamp from their extracted layouts.

| attempt | change | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|
| none | 1/114 um loads, StrongARM inputs 24/2.5 um, latch PMOS 10/2 um, latch NMOS 8/4 um | 0.80 | 0.68 | 1.07 | no |
| 1 | loads 2/228 um, inputs 48/2.5 um, latch PMOS 20/2 um, latch NMOS 16/4 um, tail 16/0.5 um | 0.70 | 0.62 | 0.90 | yes |

With attempt 1 at ff_hot the preamplifier part is 0.58 mV, as expected from loads with four times the area. The gain fell to 8.4 because the wider load has about 2% less resistance. The preamplifier's input pair is untouched, so the input capacitance (295 to 299 fF at tt, 315 to 318 fF at ff_hot) and the kick on inp at ff_hot (3.05 to 3.39 mV, after the decision) are as before.

| corner | trim_code | offset_mv | offset_before_mv | readout_gain | supply_ua |
|---|---|---|---|---|---|
| tt | 26 | 0.81 | -6.1 | 0.995 | 261.3 |
| ff_hot | 27 | 0.60 | -5.56 | 0.995 | 355.2 |

The trim codes lie inside the range of the earlier channel runs (23 to 29), and the offset after trim stays well inside 5 mV. The supply current at tt is unchanged, since the latch draws current only while strobe is high.

## Fix
The comparator now uses attempt 1. ff_hot meets the limit with 0.10 mV to spare. The settle and loop benches were not rerun. The load on out is the same, but op and on now carry about twice the StrongARM gate capacitance and four times the rhigh parasitic area, so the preamplifier recovers more slowly after out has sat 1 V from vmid.

If more margin is needed, the next step is more preamplifier gain. The cascodes have about 0.95 V across them at balance at every corner, so the loads can be made longer. A 2/233 um load restores the lost 2%, and about 2/280 um would give 20% more gain. The clamped side of the preamplifier then comes within about 0.25 V of dp at ff_hot, which the settle bench would have to confirm.
