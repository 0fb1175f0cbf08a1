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
The hold bench (`make records`, pixel and amplifier extracted) reads one dark and one half-scale pixel on the first line after the sample and a second pair 1 ms later. At ss_cold the later dark pixel read 9.5 mV lower and the lit one 6.9 mV lower; at ff_hot 11.7 and 9.0 mV. The droop bench shows at most 1.8 mV on the hold node itself, so most of this comes when the row is selected again: the follower's source has drifted for 1 ms instead of 1.6 us, and its jump back couples a different charge onto the hold node. A row read at the end of a 128-row frame therefore misses the 5 mV offset limit. This is still open. The levers we see are a smaller follower gate (which costs settling), or a device that parks the follower's source at a fixed level while the row is deselected.
