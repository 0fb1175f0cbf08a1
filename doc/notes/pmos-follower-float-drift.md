# Droop grew with the PMOS follower's gate area

## What failed
With the PMOS follower at 40/0.6 um, the droop bench at 70 C (`signoff sim`, schematic) gave 5.3 mV at ss_cold and 5.1 mV at fs_hot against the 5 mV limit. The first circuit's 10/1 um follower gave about 1.3 mV.

## Cause
While a row is deselected, the follower's source floats. Junction leakage into its drain and well pulls it down by about 140 mV over 1 ms at 70 C, and the gate capacitance carries a share of that onto the hold node. The share grows with the gate area. The same drift sets how far a row read 1 ms after the sample differs from a rewritten one.

## What was tried
Each row is the settle bench at ss_cold, the droop bench at ss_cold and fs_hot, and the inl bench at tt and ff_hot, on copies of the netlists (`signoff sim` decks, schematic).

| follower | settle_ns | droop (mV) | inl (%) |
|---|---|---|---|
| 40/0.6 um | 190 | 5.31, 5.13 | 0.67, 0.78 |
| 40/0.45 um | 183 | 3.16, 2.86 | 1.00, 0.92 |
| 30/0.6 um | 197 | 3.53, 3.25 | 0.69, 0.70 |
| 30/0.5 um | 191 | 2.48, 2.17 | 0.76, 0.76 |
| 40/1 um | not run | 10.8 at ss_cold | 0.75 at tt |
| 20/0.6 um | not run | 1.82 at ss_cold | not run |

## Fix
The follower is 30/0.5 um. At 0.45 um the follower's output conductance bends the column over the swing, and at 0.6 um and above the gate area costs droop.

## The 1 ms hold
The hold bench (`make records`, pixel and amplifier extracted) reads one dark and one half-scale pixel on the first line after the sample and a second pair 1 ms later. At ss_cold the later dark pixel read 9.5 mV lower and the lit one 6.9 mV lower; at ff_hot 11.7 and 9.0 mV. A row read at the end of a 128-row frame would then miss the 5 mV offset limit.

We first took this for the follower's source drifting for 1 ms instead of 1.6 us and coupling a different charge onto the hold node when the row is selected again. Saving the hold and pfollow nodes of the bench's pixels showed more. At ss_cold pfollow fell 0.83 V in 1 ms and the hold node followed it by 2 to 3%, and most of that came back when the row was selected. The rest, about 9.7 mV, was charge lost from the hold node while pfollow sat far below it.

The hold bench then included the 1 TOhm shunt of bench/lib/latch_shunt.spice (`.option rshunt=1e12`). ngspice puts it on every node, the devices' internal nodes included, and the library's own comment says that a 1 ms deck must not include it. On copies of the generated hold decks (ngspice run directly, nodes saved, nothing else changed):

| deck | pixel | hold_dark_mv | hold_lit_mv |
|---|---|---|---|
| ss_cold as generated | unchanged | -9.52 | -6.90 |
| ss_cold, `gmin=1e-18 abstol=1e-15` added | unchanged | -9.56 | -6.64 |
| ss_cold, rshunt=1e14 | unchanged | -0.10 | -0.06 |
| ss_cold, rshunt=1e14 | with the sink of attempt 1 | -0.09 | -0.08 |
| ff_hot, rshunt=1e13 | with the sink of attempt 1 | -1.12 | -0.99 |

With rshunt=1e14 pfollow moves only 0.1 V in 1 ms. The operating point converges with it at ss_cold and fails at ff_hot, where 1e13 converges and still leaves a tenth of the 1e12 figure. So the figure that the hold bench printed was mostly the shunt. The pixel's own hold error at ss_cold is about 0.1 mV.

## Holding the follower's source at a defined level
The drift still moves the level at which pfollow sits when sh falls, so we tried two ways of pinning it. Both pass DRC, LVS and the planted via fault, and both were dropped.

- Attempt 1, a sink on vbl (XMpark, 4/2 um, about 0.5 uA) parks pfollow at vss within 0.3 us of deselection, as XMbleed does for the NMOS follower's source. The droop row fell to 0.02 mV. But every read then lifts pfollow from vss, and the share of that jump that reaches the hold node (about 2.5%) grows with the held level, so the readout gain rose by 3%, to within 0.003 of the function row's 1.00 V/V. A channel deck at tt with rshunt=1e14 gave 0.965 without the sink and 0.996 with it, so the rise is the sink and not the shunt. INL at ff_hot rose to 0.83%.
- Attempt 2, two 0.5/0.5 um NMOS in series (gates on rs_n and sh) tie pfollow to follow during every sample taken with the row deselected. Both samples then freeze the hold charge with pfollow at the sampled level, and gain and INL stay as before. After sh falls pfollow floats up from well below its equilibrium on the row select's leakage, and the droop row rose to 4.39 mV at ff_hot.

With the hold bench on a 10 TOhm shunt, as it is now, the unchanged pixel reads -0.99 and -0.69 mV at ss_cold and -1.14 and -0.90 mV at ff_hot, the same as attempt 2 within 0.12 mV. Neither attempt improves the hold figure against that, and each costs margin on a locked row, so the pixel stays as it was. The bench does not model the previous frame's read order, so how much a row-dependent float age moves the offset at 70 C is still unmeasured.

## Attempts
Every figure is one `signoff sim` run at the corner named, with no mismatch samples, on signoff/halim.toml (bench/records.toml for hold), pixel and amplifier extracted. The pixel droop is the worst of five corners from `signoff run signoff/halim_pixel.toml`. Attempt 1 was run on the hold bench with the 1 TOhm shunt, and attempt 2 and the last row with the 10 TOhm shunt.

| design | hold dark, lit at ss_cold (mV) | hold dark, lit at ff_hot (mV) | droop (mV) | inl (%) | noise at ss_cold (mV rms) | settle at ss_cold (ns) | channel | met |
|---|---|---|---|---|---|---|---|---|
| unchanged, 1 TOhm hold bench | -9.5, -6.9 | -11.7, -9.0 | 1.84 | 0.53 to 0.67 (README) | 0.76 (README) | 183 | gain 0.964 at tt (README) | no |
| 1: XMpark 4/2 um on vbl | -9.55, -6.85 | -12.02, -8.74 | 0.019 | 0.70 at tt, 0.83 at ff_hot | 0.633 | 183.2 | tt: gain 0.995, offset 0.81 mV, 261 uA, code 26; ss_cold: 0.997, 0.01 mV, code 26; sf_cold: 0.996, 0.28 mV, code 27 | no: hold missed, gain 0.003 below its bound |
| 2: XMpreset_rs and XMpreset_sh, 0.5/0.5 um | -0.96, -0.70 | -1.02, -0.93 | 4.39 | 0.53 at tt, 0.62 at ff_hot | 0.634 | 183.2 | tt: gain 0.966, offset 0.26 mV, 261 uA, code 27; ff_hot: 0.957, 0.74 mV, code 27 | hold met, droop margin lost |
| unchanged, 10 TOhm hold bench | -0.99, -0.69 | -1.14, -0.90 | 1.84 | not rerun | not rerun | not rerun | not rerun | hold met |

## Attempt 3: a trickle from vdd into the follower's source
A 0.5/5 um PMOS from vdd into pfollow, its gate on a new line vbt, keeps the deselected follower conducting at about 0.1 uA (80 nA at ss_cold, 135 nA at ff_hot). pfollow then sits one source-gate voltage above the hold node in every row at every moment, so it neither drifts nor depends on how long the row has waited. vbt comes from a diode of fifteen such units in halim_bias (1.5 uA at tt), so the 128 trickles of a column are 1:15 copies and vbt settles with the other lines.

| design | droop, worst of five corners (mV) | droop unboosted (mV) | inl at ff_hot (%) | settle at ss_cold (ns) | supply at tt (uA) |
|---|---|---|---|---|---|
| unchanged | 1.84 (extracted) | 3.31 at ff (architecture's runs) | 0.65 | 183 | 261 |
| trickle | 0.0199 at ff_hot (extracted) | 0.0151 at ff_hot (extracted) | 0.69 (extracted) | 183.5 (extracted) | 287.1 (extracted, with the other rows' bleeds and trickles and vbl's diode at 5 uA) |

The droop figures are from `signoff run signoff/halim_pixel.toml` on the redrawn pixel, the others from `signoff sim` runs at the corner named. The readout gain at tt stayed at 0.965 and the trimmed offset at 0.2 mV (channel bench at tt, extracted). The trickle is kept.
