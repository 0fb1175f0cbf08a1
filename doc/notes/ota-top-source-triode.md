# Folded-cascode top sources in triode

## What failed

The first operating point of the charge amplifier at tt put the folding nodes at 3.11 V, so the top PMOS sources had 0.19 V across them and ran in triode at 68 uA instead of 80 uA.

## Cause

vbpc was only 1.22 V below vdd. The PMOS cascodes then held their sources too close to the supply.

## Fix

The vbpc diode in halim_bias was made weaker (w=1u l=13u), which puts vbpc about 1.7 V below vdd. The top sources now keep at least 0.20 V above their saturation voltage at every corner, and the output cascode keeps at least 0.31 V at fs_hot with out at 1.8 V.
