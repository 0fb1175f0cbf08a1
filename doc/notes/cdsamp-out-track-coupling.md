# Coupling of out and col onto neighbouring tracks

## What failed

The first extractions of the charge amplifier coupled out to its neighbours in the channels: 21 fF to top4, 24 fF to the output mirror gate and 14 fF to vbp, and the two folding nodes 33 fF to each other. col coupled 9 fF to vbp. With the extracted amplifier the settle bench at ss_cold gave 257 ns, against 221 ns on the schematic.

## Cause

Tracks were listed by the row that uses them, so sensitive nets ran side by side over the width of the block. vbp gates the column source, so the 1 V output step kicked the column current through the 14 fF, and the column recovered only as fast as vbp on its 2.4 pF decoupling. Adding 14 fF from out to vbp to the schematic alone took the settle bench at ss_cold from 221 ns to 609 ns. At gain 1 top4 is connected to sum, so the 21 fF would also have added about 1% to the 2 pF feedback capacitance.

## Fix

We put vss or vdd tracks between out, col, vbp, the folding nodes and their former neighbours. After extraction out couples 5.1 fF to top4 and 3.8 fF to vbp, col 2.6 fF to vbp, and the folding nodes 9.5 fF to each other. The settle bench with the extracted amplifier gives 195 ns at ss_cold.

These figures describe the layout before the column source grew to 60 uA. The later coupling through the vbp decoupling plate, and its shield, are in cdsamp-vbp-plate-coupling.md.
