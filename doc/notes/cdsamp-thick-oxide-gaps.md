# Thick-oxide gaps between charge-amplifier devices

## What failed

The first DRC run on two nmosHV PCells placed 1.2 um apart failed TGO.e (thick-oxide space of at least 0.86 um). Each PCell draws its own ThickGateOx shape 0.27 um (NMOS) or 0.62 um (PMOS) beyond its active area, so devices a few microns apart leave narrow slots between them.

## Cause

The kit's PCells are meant to be placed alone. Side by side in a row, their thick-oxide shapes neither merge nor keep the rule's distance.

## Fix

The layout script draws one ThickGateOx rectangle over every row of devices, at least 1 um beyond its outermost active areas. The slots are gone and the PCells stay unchanged.
