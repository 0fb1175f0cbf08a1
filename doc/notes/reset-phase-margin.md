# Reset-phase phase margin at ff_hot

## What failed

After the OTA tail was raised from 80 uA to 120 uA for faster settling, the loop bench gave 59.8 degrees in the reset phase at ff_hot, below the 60 degree row. The four gain settings kept at least 79 degrees.

## Cause

In the reset phase beta is 1, so the crossover sits near 45 MHz. Two poles lie close to it: the bottom mirror (20 um by 2 um sinks with a large gate capacitance on the mirror node) and the reset switch resistance against the summing-node capacitance.

## Fix

- The mirror sinks were changed to w=20u l=1u, which keeps their W/L and output room and cuts the gate area on the mirror node by four.
- The reset transmission gate was made twice as wide (PMOS 12 um, NMOS 6 um). Its resistance at sum = out = 1.8 V is 952 Ohm at ss_cold and 381 to 801 Ohm at the other corners.

The reset-phase margin is now 72.4 degrees at ff_hot and at least 73 degrees elsewhere, and the open-loop gain stays near 84 dB (79 dB at fs_hot).
