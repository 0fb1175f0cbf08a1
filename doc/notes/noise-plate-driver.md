# Noise estimate counted the plate driver

## What failed
The first noise run at tt (`signoff sim` of the noise bench at tt and 70 C, schematic) gave 1.00 mV rms, with 627 uV from the sampled hold node alone, about five times the budget.

## Cause
The sampled noise was integrated on v(hold) up to 10 GHz. Above the follower's bandwidth the hold node follows the plate through the 1 pF capacitor, and the 1 kOhm plate driver of the bench left a flat 4 nV per root hertz that integrated to about 400 uV.

## Fix
The sample phase integrates the noise across the hold capacitor, v(hold, plate), which is the charge the switch freezes. In the same run repeated, the hold term fell to 137 uV and the total to 0.79 mV rms.
