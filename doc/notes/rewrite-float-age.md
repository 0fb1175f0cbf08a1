# A rewrite read differently from a frame's first read

## What failed
With the bleed device in the pixel and the reset level rewritten with the row selected, the channel bench at tt (`signoff sim`, schematic) ended the trim with an offset of 3.5 mV on a fresh frame, although the last trim line read within 1.2 mV of vmid. A frame's first read and a rewrite differed by about 2.3 mV.

## Cause
While a row is deselected, the PMOS follower's source floats down from where the hold node last left it, and when the row is selected again its jump couples onto the hold node. How far it has drifted depends on how long it floated before the plate stepped up. In the global sample the plate went down at the start of the frame, 7.4 us before it rose. In the rewrite the row was deselected 1 us before sh fell.

## What was tried
Channel bench at tt, schematic, one run each.

| timing | offset after trim (mV) |
|---|---|
| plate down at the frame start, rewrite float 1.0 us | 3.49 |
| plate down at the global sample, rewrite float 1.0 us | 2.43 |
| plate down at the frame start, rewrite float 3.1 us | 1.39 |
| plate down at the global sample (3 us), rewrite float 3.1 us | 0.29 |

## Fix
The plate now steps down when the global sample starts, and the rewrite deselects the row as long before the plate steps up as the plate is down in the global sample. To keep the channel bench short, the global sample is 1.5 us, with the in-pixel load doubled to 2 uA so that a bright hold node still slews within it. The channel bench at tt then gave 0.36 mV. A test of the phase generator checks that both ages are equal.

## With the layouts extracted
With the pixel and the amplifier extracted, the same timing gave trimmed offsets of -2.6 to -6.7 mV over 40 channel runs (5 corners, 8 samples each, a full `signoff run` of the configuration before it was stopped), so a frame's first read then sat about 4.5 mV below a rewrite, against +1.4 mV on the schematic. The extracted netlist flags its devices as drawn, which takes the PMOS follower's overlap capacitance out of the model, and the match between the two reads moved with it. We could not show the matched rewrite within 0.3 mV, so each of the six trim decisions now reads the first line of a fresh dark frame, with a 0.5 us exposure, and the untrimmed offset is read on the first of them at the starting code. This lengthens the channel run from 78 to 89 us.

## With the trickle
With the trickle in the pixel the follower's source no longer floats, so the float age no longer matters, but a rewrite still does not read like a first read. The hold bench now reads each row a second time right after its first read (`make records`, pixel and amplifier extracted). A dark row's re-read sits 5.16 mV above its first read at ss_cold and 16.1 mV above it at ff_hot, and the rewritten hold node sits 6.0 mV (ss_cold) and 17.0 mV (ff_hot) above the frame's sample of the same level. The likely cause, not yet shown by a run, is how long the photodiode floats between the fall of rst and the fall of sh: 5.0 us in the frame and 1.85 us in the rewrite, a difference that grows with leakage at ff_hot and 70 C. The trim therefore stays on fresh dark frames.
