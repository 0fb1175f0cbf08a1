# Settling at gain 4 misses 200 ns

## What fails

The settle bench (pixel in readout on halim_column, halim_cdsamp at gain 4, 1 V output step) gives the following times from phi_col rising to the last 1 mV crossing:

| corner | settle_ns |
|---|---|
| tt | 265 |
| ss_cold | 328 |
| ff_hot | 212 |
| sf_cold | 260 |
| fs_hot | 270 |

The row asks for 200 ns at every corner. This is still open.

## Cause

When phi_col closes, Cin (2 pF into the virtual ground) shares charge with the column, and the column drops by roughly 0.1 V. The column then recovers through the pixel's PMOS follower (10 um by 1 um at 40 uA) with a time constant of about 37 ns at tt, and the output tracks it at four times the column error. With a stiff column (a 100 Ohm source in place of pixel and column) the amplifier settles the same step in 86 ns at ss_cold, so the column takes more than half of the budget.

A second, slower tail comes from the bias lines. The folding nodes swing by up to 1 V while the OTA slews, and the top-source and cascode gate capacitances kick vbp, vbn, vbpc and vbnc by 5 to 20 mV. vbp moves the 40 uA column source, and its recovery over about 100 ns shows up directly on the column.

## What was tried

Each of these was run at ss_cold on a modified copy of the netlists, outside the committed cells, with the bench as it was before the operating-point fix (see floating-sum-operating-point.md):

| change | settle_ns |
|---|---|
| none | 325 |
| pixel follower 40 um by 1 um | 257 |
| follower 40 um and row select 16 um | 243 |
| follower and select as above, column source 60 uA | 258 |
| column source gate filtered (100 kOhm, 1 pF) | 314 |
| 1 pF decoupling on vbp and vbn in the amplifier | 311 |

Two more runs used the current bench at ss_cold (328 ns unchanged):

| change | settle_ns |
|---|---|
| top sources raised to 120 uA, equal to the tail | 302 |
| top sources at 120 uA and pixel follower 40 um by 1 um | 232 |

## Next steps

- Keep the folding nodes out of collapse during slewing (top sources at or above the tail current), so that the bias lines see smaller kicks.
- Give the pixel follower more gm, which the pixel owners must weigh against area and levels.

## With the real comparator and DAC
The settle bench now loads out with halim_comparator (strobe low) and sum with halim_trimdac at mid-scale in place of the 0.3 pF and 0.13 pF stand-ins. The idle row-select wells also sit on the column since the linearity fix (0.5 pF). The CI run named in the README (schematic) gives 280 to 376 ns, with 336 ns at tt and the worst at ss_cold.

## Fix
The kept changes, each run with the settle bench at ss_cold on the schematic (`signoff sim`), were:

| change | settle_ns at ss_cold |
|---|---|
| CI run of the first circuit | 376 |
| 2.4 pF MIM decoupling on vbn, vbp, vbnc and vbpc, PMOS follower 20/0.45 um and row select 12/0.45 um | 221 |
| comparator preamplifier with resistor loads and an output clamp (see comparator-preamp-recovery.md) | 208 |
| column source at 60 uA, PMOS follower 40/0.45 um | 183 |
| PMOS follower 30/0.5 um, for droop and INL (see pmos-follower-float-drift.md) | 191 |

At fs_hot most of the remaining time after the decoupling was the comparator, not the column. The worst corner is now ss_cold, at 191 ns on the schematic, short of the 180 ns aim.
