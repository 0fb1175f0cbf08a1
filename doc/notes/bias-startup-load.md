# Start-up bench passed without a start-up circuit

## What failed

With the start-up devices removed from halim_bias, the startup bench still reported a settled bias on both ramps at ss_cold and fs_hot, so the bench could not tell a working start-up from a missing one.

## Cause

The bench loaded vbp with a capacitor to ground. During the supply ramp that capacitor held vbp below vdd, which turned on the PMOS mirror and started the core from the ramp alone. In the channel the load on vbp is the gate capacitance of PMOS mirrors whose sources sit on vdd, and that load pulls vbp up with the supply, so the core stays in its zero-current state.

## Fix

The vbp load in the bench now returns to the ramped supply of its own instance, and the vbn load stays on ground. With the start-up removed the bias now stays at zero on both ramps and the bench prints the run length (140 us at ss_cold). With the start-up in place it settles in under 0.5 us at every corner.
