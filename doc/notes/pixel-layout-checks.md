# First checks of the pixel layout

## What failed

The first run of DRC and LVS on the drawn pixel gave two failures:

- LVS refused the schematic because it still held the wire-load estimates (five cparasitic elements on pd, follow, hold, pfollow and col), which no layout can contain.
- DRC found one M1.b violation (0.18 um Metal1 space) at the row select, where the via pad on the strap below the select's outer stripes came 0.155 um from the end of its middle stripe.

## Cause

The estimates are meant only for the schematic before a layout exists. The strap was drawn 0.2 to 0.5 um below the active, so a 0.39 um via pad centred on it reached up to 0.045 um short of the active edge.

## Fix

- The wire-load estimates are gone from spice/halim_pixel.spice, and the extracted netlist carries the wiring instead.
- Every strap now runs 0.25 to 0.6 um beyond the active edge, which leaves 0.23 um between a via pad and the stripes that the strap does not join.

Note that Magic gave only 1.8 fF (2.2 fF with the 30 um follower) between pfollow and vss and 2.5 fF between col and vss, where the estimates were 20 fF and 4 fF for the two n-wells, so the extracted netlist holds less well capacitance than the schematic did.
