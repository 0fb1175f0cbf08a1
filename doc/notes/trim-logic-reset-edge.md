# Trim logic came out of reset unknown in co-simulation

## What failed
In the first co-simulation of halim_ctrl under ngspice (d_cosim with Icarus), trim and done stayed unknown for the whole run and the dac_bridge drove them as 0. gsel followed the gain pins, because the unknown done selected the gain decode.

## Cause
The bench held rst_n low from time zero. Icarus saw rst_n start at 0 with no falling edge, so the asynchronous reset branch of the register process never ran, and no clock edge arrived while rst_n was low.

## Fix
Every bench drives rst_n as a power-on pulse: high at time zero, low from 0.1 us, released at 0.6 us. The falling edge triggers the reset. The Icarus reset test, still to be built, must also start from unknown state and check that every output is known after the pulse.
