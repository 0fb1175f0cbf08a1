# The 1 ms hold figure was the bench's shunt

## What failed
The hold bench read a dark row 9.5 mV (ss_cold) and 11.7 mV (ff_hot) lower 1 ms after the sample than on the first line, which would put the last rows of a frame outside the 5 mV offset limit.

## Cause
The bench included bench/lib/latch_shunt.spice, whose `.option rshunt=1e12` puts 1 TOhm from every node to ground, internal device nodes included. The library's own comment says a 1 ms deck must not include it. On copies of the generated decks the figure fell with the shunt: -9.5 mV at 1e12, -0.1 mV at 1e14 (ss_cold); -12 mV at 1e12 and -1.1 mV at 1e13 (ff_hot). The pixel's own hold error is about 0.1 mV (doc/notes/pmos-follower-float-drift.md).

## Fix
The hold bench now starts the comparator's and the shifter's latches with `.nodeset` and uses a 10 TOhm shunt. With no shunt at all, or with 100 TOhm, the operating point fails at ff_hot (gmin and source stepping, tried with more steps and with nodesets on the hold nodes and the StrongARM's nodes). At 10 TOhm the bench still loses about 1 mV at ff_hot, so its figures bound the pixel's hold error from above.
