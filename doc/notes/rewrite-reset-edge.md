# Rewritten reset level depended on the signal

## What failed
In the inl bench at tt (`signoff sim`, schematic) the reset level read after the rewrite rose by 9 mV from the dark to the full-scale pixel, and the photodiode left by the rewrite's rst edge varied by 4.7 mV between rows. Together with the followers this gave an INL of 1.46% at tt.

## Cause
In the rewrite, rst fell 0.1 us after sh rose. A bright pixel's hold node starts 0.6 V below the reset level, and the NMOS follower was still finishing its pull-up (a tail of about 30 ns at 1 uA into 1 pF) when the photodiode was released. The last part of that settling coupled through the follower's gate into the floating photodiode.

## Fix
sh now rises at 0.75 us and rst falls at 0.95 us, with sh falling at 1.25 us, so the 0.5 us sh pulse is kept and the photodiode floats only after the hold node has settled. INL at tt fell to 1.29% in the same bench, still without the dark frame that the bench reads first today. The row-select turn-on still lifts the reset level by an amount that depends on the previous signal (see the inl row of the pending list).

## Later change
With the bleed device in the pixel the follower no longer floats while sh is low, so the rewrite now lets rst fall before sh rises, in the same order as the frame (see follower-gate-coupling.md).
