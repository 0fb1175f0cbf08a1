# Row-select body effect bent the transfer curve

## What failed
The first linearity run of nine pixels on the column (pixel, column, charge amplifier and bias at tt, schematic) gave 1.8% INL over a 0.69 V photodiode swing, against the 1% limit. Sampling each node showed that the NMOS follower and the hold node were linear to a few millivolts. The column moved only 0.84 V per volt of hold node at the bright end against 0.95 at the dark end.

## Cause
The row-select PMOS had its well on vdd. At the bright end the column sits near 2.0 V, so the select saw 1.3 V of source-well bias, its threshold rose and its on-resistance grew. The 40 uA column current then dropped more across it, and the drop tracked the signal.

## Fix
The select gets a well of its own tied to col, its source in normal operation. The drop then stays almost flat over the column swing. The select well of every idle row now sits on the column as well, which adds about 4 fF per row to the column model (0.5 pF in all). Tying the select well to the follower source instead was tried and rejected, because in idle rows the column then forward-biases the select drain into that well and every idle follower draws current from the column.

With the fix, the same nine-pixel run (photodiode swing 0.69 V, before the photocurrents were raised to the full 0.8 V) gave 0.76% at tt, 0.82% at ss_cold, 0.94% at ff_hot, 0.92% at sf_cold and 0.50% at fs_hot. The droop run was unchanged at every corner (worst 1.28 mV at ff_hot).

An NMOS follower in an isolated p-well tied to its source was also tried. It brought tt down to 0.40% but raised every level by about 0.25 V, and at fs_hot the column source then fell into triode at the dark level (6.5% INL). It was not kept.
