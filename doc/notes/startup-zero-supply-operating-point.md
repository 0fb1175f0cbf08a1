# Start-up bench operating point at zero supply

## What failed

Once each bias instance in the startup bench drove a real halim_cdsamp, halim_column and two pixels, the operating point failed ("Transient op failed, timestep too small", after gmin and source stepping) at tt.

## Cause

The two ramped instances start with their supply at 0 V. Every switch in the amplifier and the pixels is then off, and sum, the hold nodes and the parked plates of the feedback capacitors have no DC path at all. The old bench loaded the bias lines with bare capacitors and had no such nodes.

## Fix

The deck sets `.option rshunt=1e12`, as the frame benches do for their latches. It adds picoamperes to the bias nodes. A bias core without its start-up device stays at zero current for the whole 140 us run with the shunt in place (tests/faults/bias_no_startup.patch), so the shunt does not start the core by itself.
