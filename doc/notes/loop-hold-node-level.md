# Loop bench needs a level on the pixel hold node

## What failed

With a pixel in readout on halim_column in place of the 3 kOhm and 1.2 pF column stand-in, the loop bench had no defined level for the pixel's hold node. In readout sh is low and the hold node sees only the hold capacitor, the PMOS follower gate and the off sample switch, so the AC operating point puts it wherever the 1 TOhm shunts and the switch leakage happen to balance. That is not a state the pixel is ever read in.

Writing the level with a short transient first and then tying it for the AC runs ran into a second failure. The transient stopped at 12 ps with "Timestep too small ... trouble with node vmid" as long as the 1 TH inductors (out to sum, and the new hold tie) were in the deck.

## Cause

A 1 TH inductor in a transient puts terms of order L/dt (about 1e23) into the matrix next to the 1e-15 S of the series tie, and the solver cannot take a step.

## Fix

- The deck first runs a 1.2 us transient in which the pixel itself writes a dark level: photodiode clamped at vrst by rst, sh high from the operating point and falling at 0.5 us with the plate at 0 V, then the plate steps to its 0.4 V readout level.
- The hold level is measured at 1.15 us and tied to the hold node through 1 Ohm and 1 TH for the AC runs, which is a short at DC and open from 10 Hz up. The deck checks that the operating point holds the node within 1 mV of the written level.
- Both inductors are 1 uH during the transient (tie_l), and the hold tie has 1e15 Ohm in series there, so neither disturbs the transient.
- The pixel's vrst comes from the quiet copy of vmid, so the AC drive on vmid does not reach the photodiode.

The written dark level is 1.50 V at ss_cold and 1.62 V at ff_hot, and the column sits at 2.34 to 2.48 V. The worst phase margin is 76.4 deg (fs_hot, reset phase), against 75.5 deg with the stand-in at tt.
