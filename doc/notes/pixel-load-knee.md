# In-pixel load out of saturation at full scale

## What failed

The in-pixel load should stay saturated down to about 0.24 V at ss_cold. Its gate is on vbn, which carries 10 uA in a 2/2 um reference and puts every device on it in moderate to strong inversion. The load (1.2/10 um) has a saturation knee near 0.3 V. At ss_cold and 0 C the full-scale follower output is 0.226 V, where the load carries 88% of its current at the dark level.

| corner | full-scale output (V) | load current, full against dark |
|---|---|---|
| tt, 70 C | 0.286 | 91% |
| ss_cold, 0 C | 0.226 | 88% |
| ss_cold, 70 C | 0.266 | 88% |
| ff_hot | 0.307 | 94% |
| sf_cold, 70 C | 0.263 | 88% |
| fs_hot | 0.311 | 94% |

## Effect

From a DC sweep of the photodiode from 1.0 to 1.8 V at ss_cold and 0 C, the NMOS follower deviates by at most 5.4 mV from its endpoint line with this load. With an ideal 1 uA load it deviates by 3.1 mV, which is body effect. The load adds about 2.3 mV, or 0.36% of the 639 mV follower span. The hold error is not affected, because 0.9 uA still slews the hold node in about 0.7 us of the 3 us sample.

## Status

Not fixed. A load in weak inversion needs a gate voltage below vbn, for example a separate bias line from a wider reference, which is outside the shared bias ports. A wider follower only helps a little: 8/1 um gives 4.3 mV at the same corner.
