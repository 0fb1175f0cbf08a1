# Start-up bench gave no figure for a dead bias

## What failed

With the start-up device removed from a copy of halim_bias (the planted fault in tests/faults/bias_no_startup.patch), `signoff sim ... startup` reported the row as not measured at every corner instead of missing it: "the measure last found nothing, and other figures rest on it".

## Cause

The settling time came from `meas ... when error=0.02 cross=last`. A bias that never starts never crosses the 2% band, so the measure failed, and signoff voids a run in which a failed measure feeds a figure. The deck's own fallback to the run length was never reached.

## Fix

The last time point outside the band is now taken from the vectors (the largest time at which the error exceeds 2%), which needs no meas and resolves to one 20 ns step. A line still outside the band at the end of the run gets the run length. With the fault the bench now prints settle_us = 140 at all five corners.
