# Model pixel gain from DC sweeps was 1% low

## What failed
With the pixel taken from DC sweeps (pd to hold in the sample phase, then hold to col with the hold node driven), the model's gain at setting 4 was 1.25% below the transistor run at tt. A transient sample with the plate step closed only a quarter of the gap.

## Cause
When a row is selected again, its PMOS follower's source jumps from the level it floated to back to the read level, and the follower's gate capacitance carries part of that jump onto the hold node (about +30 mV at tt). The size of the jump depends on the held level and on how long the row floated, so it changes the gain as well as the offset. A DC sweep with the hold node driven cannot see it. In the first transistor check the dark and the lit pixel also had different float histories (one read 4.35 us after the other), which moved the measured gain by about 0.6%.

## Fix
The model's pixel curve comes from a transient of the pixel on its column (model/decks/sample.sp): a read at the dark level, 4.3 us of float, the global sample with the plate step, and a read 0.2 us later, with the column taken when Cin takes the signal. The transistor check reads one row twice, dark and lit, with the same history. The agreement at setting 4 is now 0.03 to 0.21% over the five corners (model bench, extracted pixel and amplifier).
