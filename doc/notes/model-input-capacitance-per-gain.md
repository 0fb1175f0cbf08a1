# Model gain at setting 4 was 0.5% high

## What failed
The model's amplifier gain at setting 4 came out at 4.001 (tt, model bench), while the closed-loop AC response of the extracted amplifier at 1 Hz to 100 kHz and the transient reads both gave 3.981. Cin had been read once, with every feedback unit switched in (setting 1).

## Cause
The column side of the input array couples to the top plates of the feedback units. At setting 1 those plates are on sum, so about 10 fF of wiring counts as Cin. At setting 4 the units of settings 1 and 2 have both plates parked on vmid, and the same wiring no longer reaches sum. Cin read at setting 1 was 2042 fF, at setting 4 2032 fF.

## Fix
The capacitance deck (model/decks/caps.sp) reads Cin at every setting, together with Cf and the total on sum. The model's amplifier gain at setting 4 is now 3.981 at tt, equal to the AC response within 0.01%.
