# Metal2 notches between rows that share a channel

## What failed

DRC found a Metal2 notch of 0.04 um (M2.b) in the channel between the first and second device rows. The out connector of the reset switch came up from below and the out connector of a gain switch came down from above, 0.34 um apart, to the same track. Moving the upper row by 2 um cleared this pair and made five new notches between different nets.

## Cause

Each net had one track per channel, so connectors from both rows ran into the same part of the channel and met wherever their x positions happened to coincide.

## Fix

We give a net that both rows use one track near each row. Connectors now end on the nearest track of their net on their own side, so a row never reaches into the other row's half of the channel. The tracks of one net meet on a Metal4 riser between the switch bank and the amplifier, which also carries the port label.
