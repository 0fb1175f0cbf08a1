# The hold bench without its shunt

## What failed
With the trickle in the pixel the hold bench should need no shunt, and its nodes were to move on femtoamperes as in the droop deck (gmin=1e-18, abstol=1e-15). The operating point failed at ss_cold with every node at nan after gmin and source stepping. rshunt of 1e14 and 1e16 on top failed the same way, and `uic` with no operating point ran for more than 15 minutes of CPU without reaching the end.

## Cause
Not found in full. The droop deck, which has no amplifier, comparator or trim DAC, converges with the same options. With abstol at 0.1 pA the bench converged at ss_cold and still failed at ff_hot, and with ngspice's default 1 pA it converges at both.

## Fix
The bench keeps gmin=1e-18 and the default abstol, with no shunt. To show that this does not hide a drift, it prints droop_held_mv, the change of the late row's hold node over the 1 ms wait: 0.009 mV at ss_cold and 0.013 mV at ff_hot, the same order as the droop deck's figures.

## The first row of a frame
With the bench converging, the late dark row still read 0.52 mV below the first row at ss_cold (0.26 mV at ff_hot), against the 0.3 mV aimed at, while its hold node moved by 0.009 mV and the follower's source-gate voltage differed by less than 0.3 mV between the two reads. Saving vbl showed the cause in the first line's rewrite, which runs 1.2 to 2.9 us after the global sample. The other rows' loads switch off at the end of the sample and kick vbl down by 30 mV, and with its diode at 2.5 uA vbl was back within 0.1 mV of its level only about 3 us later, so the first row's reset level was rewritten with a little less load current. Later rows rewrite on a settled vbl.

The fix doubles vbl's diode (xmp5 4/2 um, xmn5 40/2 um, 5 uA), which doubles its transconductance in weak inversion and keeps each load at 2 uA. The late dark row then reads 0.021 mV below the first at ss_cold and 0.015 mV at ff_hot, and the lit row 0.009 and 0.062 mV (`make records`, pixel and amplifier extracted). It costs 2.5 uA of supply at tt.
