# Well tap in the column source row

## What failed

DRC reported LU.a (P+ active in an n-well at most 20 um from an n-well tie) at two places in the row of the column source, after the source grew from 4 to 6 fingers.

## Cause

The row had well taps only at its two ends. The wider source pushed the column switch more than 20 um from both of them.

## Fix

We placed an n-tap on vdd between the column switch and the column source.
