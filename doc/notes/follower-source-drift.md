# PMOS follower source drift during the hold

## What failed

The first droop bench never selected a row before the global sample. The hold node then rose by 2.3 mV over 1 ms at tt and 70 C, in the boosted and the unboosted pixels alike, so the boost made no difference. The current into the hold node came through the gate of the PMOS follower and was displacement current, not gate leakage.

## Cause

While a row is deselected, the source of its PMOS follower and the n-well tied to it float. In that bench they started from the operating point, about 0.5 V below the hold node, and the off row select (Vsg = 0 with the column at vdd) charged them at about 0.1 V/ms. The PMOS gate capacitance coupled that ramp into the hold node.

## Fix

In the array every row has been read in the previous frame, which leaves its follower source at the read level. The droop bench now reads each pixel once after the first reset sample and before the exposure. With that start the boosted droop at tt is 0.13 mV and the unboosted droop is 3.2 mV.

## What remains

After the boost the follower source sits just below the hold node and climbs about 55 mV to its new equilibrium on the row-select leakage. At ff_hot this couples 1.28 mV into the hold node, which meets the 5 mV row and misses the 1 mV stretch. Two changes were tried at ff_hot:

| row select | droop at ff_hot (mV) | col_reset_v at ff_hot (V) | col_reset_v at fs_hot (V) |
|---|---|---|---|
| 4/0.45 um (kept) | 1.28 | 2.526 | 2.615 |
| 4/1 um | 0.61 | 2.645 | not run |
| 8/0.45 um, 2 fingers | 1.94 | 2.487 | 2.576 |

A longer select halves the droop but costs about 120 mV of room for the column source, which is already tight at fs_hot. We kept 4/0.45 um. The bench holds every column at vdd during the hold, which is the worst case. If one row is always selected between lines, the column stays near 2.5 V and the idle selects are off by 0.5 V or more.
