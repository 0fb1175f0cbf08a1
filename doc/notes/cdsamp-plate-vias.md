# Missing bottom-plate vias in the capacitor array

## What failed

LVS of the first full layout found two Cin units whose bottom plates were on no net (two extra nets with one cap_cmim bottom plate each).

## Cause

A bottom plate gets its Via4 where a Metal4 track of its net runs under it. The colin track of the third row lies exactly 6 um from the unit centres, and the script only placed vias for tracks nearer than 6 um.

## Fix

Tracks within 6.5 um of a unit centre now take a via. The 0.8 um via box then ends at least 0.15 um inside the 14.11 um Metal5 plate.
