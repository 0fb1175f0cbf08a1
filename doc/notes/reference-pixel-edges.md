# Hold error read from unequal clock edges

## What failed

The first hold-error measurement gave 0.30 to 0.51 mV, while the full-scale hold node had settled well inside the 3 us sample.

## Cause

The reference pixel had its own rst and sh sources, each through 1 kOhm into one pixel, while the shared rst and sh drove six pixels through a single 1 kOhm. The slower shared edge injected a different charge at the fall of rst, so the two photodiodes differed by 0.4 mV before the global sample began. The reference pixel also had its plate held at 0 V while the full-scale pixel was boosted during the earlier read.

## Fix

Every pixel in the droop bench now gets its own 1 kOhm on rst and sh, and the reference pixel repeats the plate and row-select waveforms of the full-scale pixel up to the global sample. The hold error at tt fell to 0.005 mV.
