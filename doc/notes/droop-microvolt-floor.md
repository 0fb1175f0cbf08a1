# Droop figures below 5 uV were numerical

## What failed
With the trickle in the pixel, the droop bench on the schematic gave 0.002 mV of boosted droop at ss_cold and 0.004 mV at ff_hot (70 C), and 0.00315 and 0.0207 mV unboosted. On copies of the generated decks the boosted figures moved by several microvolts with the numerical settings, and did not settle as the settings were tightened:

| settings (ss_cold, boosted dark pixel) | change over 1 ms (uV) |
|---|---|
| as generated: reltol=1e-4, default vntol, 0.5 us step limit | +1.84 |
| 0.25 us step limit | -7.79 |
| 0.1 us step limit | -1.26 |
| reltol=1e-6, vntol=1e-9, 0.05 us step limit | -3.40 |
| vntol=1e-8 | +1.91 |
| abstol=1e-17 | +1.83 |
| sparse solver replaced by KLU | +0.43 |

## Cause
There were two floors.

- ngspice's `meas` keeps seven significant digits of its result, so a hold node above 1 V is read to 1 uV and one at 0.1 V to 10 nV. The bench subtracted two such readings, which is why the dark figures came out as whole microvolts.
- The kit's MIM model has 55 mOhm in series with the capacitor. Its 18 S on the hold node makes the currents at that node in the solved matrix about 26 A, which double precision resolves only to 2^-48 A (3.6 fA). The hold's own leakage is 1 to 2 fA, so each time step leaves a bias of a few femtoamperes, and the hold integrates it into a few microvolts per millisecond on 1 pF. The bias depends on the time points and the rounding, and no tolerance reaches it. Replacing the MIM with a plain 1.1 pF capacitor in a copy made the figures agree within 0.01 uV across the 0.5, 0.25 and 0.1 us step limits. The same floor put 2.4 fA of error on the hold current read through a voltage source on the hold node at ff_hot, which is how the model's leakage deck reads it.

## Fix
- The bench measures each hold node's change from its own start level, and prints droop_uv and droop_noboost_uv beside the millivolt figures.
- The parameter hold_rs sets the series resistance of every hold capacitor before the run (10 Ohm adds 10 ps to the node). It finds the capacitor as the schematic's xchold, or as the cap_cmim instance numbered hold_capacitor in an extracted pixel. It stays at 0 in CI, where the 5 mV and 1 mV rows need no microvolts.
- With hold_rs at 10 Ohm, the step limit at 0.25 or 0.1 us or vntol=1e-8 moved no figure by more than 0.05 uV at ss_cold and ff_hot, so the bench keeps its 0.5 us limit and the configuration's tolerances. reltol=1e-5 moved only the unboosted full-scale figure at ff_hot, by 1.2 uV, because its sampled level came out 1.8 mV lower and the channel leakage there is exponential in that level.

At 70 C on the schematic with hold_rs=10 the droop is 2.08 uV (ss_cold) and 2.15 uV (ff_hot) boosted, and 2.91 and 20.9 uV unboosted. The run takes 5 to 8 s as before.

## What sets the remaining droop
The leakage deck (bench/records.toml, leak_paths) holds the hold node at the levels of the droop bench at ff_hot and 70 C, with the trickle on and the row deselected. Currents are into the hold node. 1 fA gives 1 uV over 1 ms on 1 pF.

| path | dark, boosted (1.491 V) | bright, boosted (0.526 V) | dark, unboosted (1.093 V) | bright, unboosted (0.128 V) |
|---|---|---|---|---|
| sample switch channel, subthreshold | 0.000 | 0.000 | 0.000 | +18.38 |
| PSP's fixed 1 fS from drain to source | -0.13 | +0.84 | +0.27 | +1.24 |
| sample switch junction on the hold side | -1.87 | -0.74 | -1.36 | -0.26 |
| GIDL, switch gate, PMOS follower gate | 0 | 0 | 0 | 0 |
| hold capacitor | 0 | 0 | 0 | 0 |
| total | -2.00 | +0.10 | -1.08 | +19.36 |

The boost takes the bright level's channel leakage from 18 fA to 40 zA, and what is left is the hold-side junction of the sample switch, which the boost raises from 0.26 to 0.74 fA at the bright level and from 1.36 to 1.87 fA at the dark one. The PSP model's 1 fS is not a leakage of the device, but it is part of every figure above, and in the cold it is nearly all of the droop. At tt and 0 C (leak_paths with that corner's levels) it gives +0.77 of the +0.73 fA at the bright boosted level and +1.17 of the +1.19 fA at the bright unboosted one. The totals match the droop bench's ramps on the 0.93 pF node (-2.15, +0.11, -1.17 and +20.9 uV). The kit's hv PSP cards leave gate tunnelling out, so the follower's gate carries no current.
