# Droop bench with an unbiased pixel load

## What failed

After the in-pixel load moved from vbn to its own line vbl, the droop bench still made only vbn and vbp from ideal current sources, and vbl was left open. A run of that deck on the extracted pixel at tt still met the droop row (0.28 mV), but the load never conducted. The follower's full-scale output stayed at 1.36 V instead of about 0.22 V, every hold node sat within 31 mV of the dark level, and the hold error was 10.4 mV.

## Cause

Nothing in the deck checked that the pixels had sampled a signal. An open load leaves the hold nodes where the follower alone puts them, and a hold node that does not move cannot droop.

## Fix

- vbn, vbl and vbp now come from halim_bias, as in the channel, so the loads run at the current the bias block sets (1 uA each when this was written, 2 uA since the load was doubled).
- The deck fails when the full-scale hold level is less than 0.5 V below the dark level. With the load working the difference is 0.93 V at every corner on the extracted pixel. The same deck with vbl open now stops with that error.
