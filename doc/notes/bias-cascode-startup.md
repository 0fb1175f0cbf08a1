# vbpc settles too slowly after a fast supply ramp

## What fails

The startup bench compares every bias line with the forced-start reference. With the amplifier's 2.4 pF decoupling on the lines, vbpc is the last line to settle within 2% on the 1 us ramp:

| corner | vbn, vbp, vbl (us) | vbnc (us) | vbpc (us) |
|---|---|---|---|
| tt | 2.75 | 3.27 | 8.35 |
| ss_cold | 2.62 | 4.21 | 10.57 |
| ff_hot | 2.12 | 2.58 | 6.62 |
| sf_cold | 2.80 | 3.18 | 8.10 |
| fs_hot | 2.80 | 3.48 | 8.68 |

ss_cold missed the 10 us row, and so did ss at 0 C with vdd at 3.6 V (10.11 us). The 100 us ramp settles before it reaches 90%.

## Cause

vbpc starts at the supply, because its MIM returns to vdd, and it must come down by about 1.6 V. Only xmn4 pulls it down, an eighth of the vbn reference (about 1.2 uA at tt and less at ss_cold), and xmn4 conducts only once vbn is up. At ss_cold vbpc falls at 0.2 to 0.3 V/us until it nears its level, and the weak 1/13 um diode then sets a slow tail. A 2% error in the diode current is about 8 mV on vbpc. With a 2% band on the source-gate voltage instead (32 mV), vbpc still needs 8.8 us at ss_cold.

## What was tried

Each change was run at ss_cold on a copy of halim_bias, with the project netlists unchanged.

| change | vbpc (us) | settle_us |
|---|---|---|
| none | 10.57 | 10.57 |
| an NMOS (1 um by 1 um) from vbpc to vss gated by kick, so the start-up also pulls vbpc down | 5.98 | 5.98 |
| xmn4 and xmp4 four times wider (about 3.6 uA more supply current, same vbpc level) | 3.62 | 4.00 |

With xmn4 and xmp4 four times wider, settle_us is 2.55 to 4.00 us over the five corners (ss_cold worst), and the bias_no_startup fault then fails the row as it should.

A 128-row column's worth of load gates on vbl (one 1008 um by 2 um device) moves vbl from 2.56 to 2.93 us at ss_cold, so vbl is not the limit.

## Fix
xmn4 and xmp4 are now four times wider (4/8 um and 4/13 um). The startup bench (`signoff sim`, schematic, with the final pixel and amplifier) then gives 2.6 to 4.1 us over the five corners, worst at ss_cold.
