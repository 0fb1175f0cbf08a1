# Frame benches failed at the operating point

## What failed
Once the comparator and the level shifter were in the decks, the operating point failed ("Transient op failed, timestep too small") in every channel and noise run of a CI run and in three of the five inl runs.

## Cause
The comparator's SR latch and the latch in halim_lsdn each have two stable states. Without them the operating point converged. With either one, neither gmin nor source stepping found a solution, and nodesets on the latch outputs and larger iteration limits did not help.

## Fix
The three decks include bench/lib/latch_shunt.spice, which sets `.option rshunt=1e12`, a 1 TOhm resistor from every node to ground. It moves a 1 pF hold node by about 3 uV over a 3 us line. The droop bench does not use it, because over 1 ms it would add about 1 mV. In the noise deck its thermal noise above 1 kHz is about 30 uV rms on a 25 fF node. The gain, settle and loop decks include it too, which carry the comparator as the load on out.
