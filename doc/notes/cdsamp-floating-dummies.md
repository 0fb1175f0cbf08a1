# Floating dummy capacitors

## What failed

The extracted charge amplifier passed LVS but held an unnamed net with 11 shorted dummy units on it and 7 fF of coupling to sum.

## Cause

The Metal5 chain that ties the dummy ring to vss is left open between the two right-hand dummies where the sum line leaves the array, so no Metal5 lies under it. The chain was also not closed at the lower-left corner, so the dummies on the far side of the gap had no path to vss. LVS drops shorted dummies, so it could not see this.

## Fix

The chain is closed at the lower-left corner. Every dummy now reaches the Via4 to vss under the lower-right dummy, and the gap at the sum exit is kept.
