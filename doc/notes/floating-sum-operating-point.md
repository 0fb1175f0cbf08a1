# Operating point fails with a floating summing node

## What failed

At ss_cold the settle bench reported "gmin stepping failed" and "source stepping failed", and ngspice fell back to a transient operating point. The run still printed figures, so the failure was visible only in the log.

## Cause

The bench started with phi_rst low. sum then had no DC path at all (only capacitors, a gate and off switches), and the operating point had no defined solution for it.

## Fix

The gain and settle benches now hold phi_rst and phi_col high from time zero until their falling edges in the line, so the reset switch defines sum at the operating point. The loop bench keeps its 1 TH inductor from out to sum for the same reason. No bench log shows a stepping failure after the change.
