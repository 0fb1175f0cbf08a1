# The isolated-well follower coupled its output step into the photodiode

## What failed
With the NMOS follower in its isolated p-well, the channel bench at tt (`signoff sim`, schematic) gave a readout gain of 1.19 V/V against the 1.00 limit, and the inl bench showed the same 19% excess.

## Cause
During the exposure sh was low, so the follower had no load and its output stayed where the last sh pulse had left it while the photodiode fell. When sh rose for the global sample, the output dropped by up to 1 V for a bright pixel. With the p-well tied to the source, the whole gate capacitance sits between the floating photodiode and that output, and it pulled the photodiode down by about 0.19 V after the exposure ended. The step grows with the signal, so it showed up as gain. The rewrite does not see it, because rst still holds the photodiode when sh rises there.

## Fix
A bleed device of 0.4/2 um on vbl (50 nA, always on) keeps the follower conducting while sh is low, so its output tracks the photodiode and steps only by the difference in gate-source voltage between 50 nA and 2 uA. That step is almost the same for every level. The rewrite now releases the photodiode before sh rises, as the frame does, so both samples carry the same step. The readout gain at tt became 0.96 V/V. The follower's output no longer floats, which also removes the reason for holding sh high across every rst edge.
