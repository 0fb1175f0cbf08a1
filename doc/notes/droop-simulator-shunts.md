# Droop swamped by simulator shunts

## What failed

The first droop run at ss_cold and 0 C read 5.7 mV of droop and 1.02 mV of hold error, both larger than at 70 C. Putting a 0 V probe source in series with the hold node, which changes nothing in the circuit, brought the droop down to 0.2 mV. The result did not move with the maximum time step (0.5 us against 0.1 us).

## Cause

ngspice places its default gmin of 1 pS across device junctions and accepts currents to within the default abstol of 1 pA. Both are the size of the leakage being measured. A 1 pS shunt at 1.2 V carries 1.2 pA, which moves 1 pF by 1.2 mV in 1 ms and moves the PMOS follower source node (about 70 fF) far faster. How the shunts land depends on the matrix ordering, which is why a probe source changed the answer.

## Fix

The droop bench sets `gmin=1e-18` and `abstol=1e-15`. With these options the probed and unprobed netlists agree to within 2 uV on the hold node at 1 ms, and the ss_cold run at 0 C gives 0.22 mV of droop and 0.011 mV of hold error. Any other bench that judges a floating node over microseconds or longer needs the same options.
