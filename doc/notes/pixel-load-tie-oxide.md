# Thick oxide over the pixel load's substrate tie

## What failed

When the in-pixel load grew to 16/2 um it was redrawn as two 8 um fingers and moved right, beside the new bleed device. DRC then gave one TGO.a violation (0.27 um of thick oxide over active) at the load's p+ tie.

## Cause

The script draws one thick-oxide region over the bounding box of the substrate MOS PCells, grown by 0.8 um. The tie is a ptap1 placed 0.5 um right of the load's active, and it was left out of that box. With the taller and narrower load, the oxide edge crossed the tie's active 0.03 um from its end.

## Fix

- The tie's extent now joins the devices that set the thick-oxide region, so its active is covered like the others.
- DRC is clean and LVS matches (9 devices, 10 ports).
