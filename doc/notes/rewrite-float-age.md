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
