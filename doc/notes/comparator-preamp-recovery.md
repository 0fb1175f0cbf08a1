# Comparator preamplifier slowed the settling of out

## What failed
With the bias decoupled and the pixel follower widened, the settle bench (`signoff sim`, schematic) still gave 264 ns at fs_hot. Replacing halim_comparator on out by a 0.3 pF capacitor gave 167 ns, so the comparator alone cost about 100 ns.

## Cause
The preamplifier had diode loads of 3/30 um. At balance they sat at 1.65 V, and with the whole tail current in one side they rose to 2.0 V. When out steps to 0.74 V, 1 V below inn, the input device and its cascode both fall into triode, and the input's gate sees the diode node through them. That node recovers with the diode's small gm, and for about 200 ns it draws up to 1 uA from out through the input device's gate capacitance.

## What was tried
Each row is the settle bench at fs_hot and the comparator bench at tt (30 samples, sigma of the offset), both `signoff sim` on the schematic.

| change | settle_ns | sigma (mV) |
|---|---|---|
| diode loads 3/30 um (first circuit) | 264 | 0.86 |
| diode loads 6/30 um | 178 | 1.36 |
| rhigh loads of 1/57 um, cascode gate tap at 0.36 V | 174 | 2.51 |
| rhigh loads of 1/114 um | 174 | 1.22 |
| the same, 2/228 um | not run | 1.16 |
| 1/114 um loads, StrongARM inputs 24/2.5 um and latch NMOS 8/4 um | 174 | 0.97 |
| the same with 1/171 um loads | 437 | 0.77 |
| 1/114 um loads, larger StrongARM, preamp inputs 64/3 um | 149 | 0.88 |

At 3.6 V the preamplifier's current, set by rhigh, rises, and the 1/114 um loads again let the input fall into triode: sf_cold gave 230 ns and ff_hot 218 ns.

## Fix
The preamplifier has 1/114 um rhigh loads, 64/3 um inputs and the larger StrongARM. Two cross-connected 1/1 um NMOS diodes clamp on and op to about 1 V apart. They are off at balance, so they add no offset, and at full imbalance they keep the cascodes saturated. The settle bench then gave 129 to 183 ns over the corners, and sigma is 0.80 mV at tt. The input capacitance is 0.30 pF, at the plan's limit, and the latch kick on inp grew from 0.13 mV to about 1 mV, which lands after the decision.

One mismatch sample of the comparator bench then stopped with "timestep too small": its second comparator, which measures the input capacitance, started with its SR latch at the metastable point. The bench now includes the 1 TOhm shunt that the frame benches use.
