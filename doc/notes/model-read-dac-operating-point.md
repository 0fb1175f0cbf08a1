# The model's read deck lost its amplify operating point at sf_cold

## What failed
The CI run on commit c4ef327, the first with the unipolar trim DAC, failed the model at sf_cold. In the read deck, every operating point after phi_rst was set low ended with "Transient op failed, timestep too small, trouble with node vbn". The noise runs that followed then had no onoise_total. The other four corners and every transistor bench passed.

## Cause
When phi_rst is low, the DAC's series node has no DC path: its reset switches are off, and only capacitors and the switches' leakage tie it to anything. The deck already closes the amplifier's loop with a 1e9 H inductor from out to sum, but not the series node. With 235 MIM units on that node (95 before), gmin and source stepping at sf_cold no longer found a solution.

## Fix
A second 1e9 H inductor, from the series node to vmid, gives the node its DC level for the operating point and is open above 1 kHz, where the noise runs look. `make model CORNER=sf_cold` then passed, with model_gain4 at 0.0003%, and so did the CI run on commit 1ec17a2 at every corner.
