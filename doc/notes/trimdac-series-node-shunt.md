# The trim DAC's series node drifted in every bench with a shunt

## What failed
With the unipolar trim DAC (235 units on its series node), the in-line step bench at tt showed out rising by 0.2 mV per us after the release at every code, and the first one-line search at tt ended on code 25 where the six-frame search on the same netlists ended on 24. The search line's sixth decision, 5.35 us after the release, read 0.9 mV above the fresh frame's read of the same code 3.55 us after its release. A copy of the step bench that saved the DAC's series node showed it falling linearly by 0.305 mV per us, and the OTA's bias lines and sum did not move.

## Cause
latch_shunt.spice, which every bench with the comparator includes, set a 1 TOhm shunt on every node. ngspice puts it on the inner node of every cap_cmim too, between the kit's 55 mOhm and the capacitor. The 95 bit and centring units have their top plate on the series node, so 96 shunts at 1.8 V drew about 170 pA from it, which on its 0.58 pF is 0.3 mV per us. The devices on the node leak femtoamperes: removing its PMOS reset switch in a copy did not change the ramp. The same drift was present with the earlier DAC (63 units), but every decision then read the same time after its release, so it cancelled.

## What was tried
| shunt | DAC node drift | operating point |
|---|---|---|
| 1 TOhm | 0.3 mV/us | every bench |
| 10 TOhm | 0.03 mV/us | the channel at tt, ss_cold and ff_hot, inl and noise at ff_hot; the model's loop deck found none |
| 100 TOhm | | inl and noise at ff_hot found none |
| 1 POhm | 0.007 mV/us (search settling bench) | inl and noise at ff_hot found none |

## Fix
latch_shunt.spice keeps 1 TOhm, and the benches that read out at more than one time after the release (channel, gain, settle, trimstep and searchsettle) raise it to 10 TOhm after the include. With it the one-line search at tt ended on code 24, as the six-frame search does on the same netlists. The drift had also flattered the two amplifier rows, by moving the final level that they read: with the DAC's 95 units at 1 TOhm the CI run on commit c4ef327 gave a gain at setting 4 of 3.963 and a settling time of 177.9 ns at ss_cold, and at 10 TOhm the same benches give 3.976 at ff_hot and 187.9 ns at ss_cold (`signoff sim`, one corner each). The inl, noise and loop benches read one time a line or run AC, and keep 1 TOhm. Turning the units over so that their bottom plates sit on the series node would have hidden the shunt too, but a floating node belongs on the top plate, whose parasitic is the smaller one.
