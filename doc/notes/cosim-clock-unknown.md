# Trim logic took two decisions on every clock edge

## What failed
In the first channel run that reached the transient (`signoff sim` of the channel bench at tt, schematic), the trim search ended at code 32 with an offset of -1.5 mV, and done rose after only three and a half line clocks. The discarded line decided the MSB.

## Cause
The adc_bridge in front of halim_ctrl had in_low at 0.3 vddl and in_high at 0.7 vddl. A rising clock spends about a nanosecond between the two, where the bridge reports unknown. Icarus treats both 0 to x and x to 1 as rising edges, so every line clock ran the register process twice.

## Fix
The bridge has one threshold at half of vddl (in_low equal to in_high), so a clock edge is seen once. The channel bench then takes the discarded line plus six decisions as intended. The logic bench, still to be built, must drive its clock without unknown phases as well.
