# Two layout builds at once broke one of them

## What failed
In CI the two planted faults on the amplifier's feedback unit each rebuilt halim_cdsamp.gds in their own copy of the project at the same time. One build stopped in the kit's PCell library with FileNotFoundError on ihp/via_stack_code.py, and signoff counted the fault as an error.

## Cause
The kit's PCell library preprocesses some of its modules into the temporary folder under a fixed name (NAME_pre.py), loads them and deletes them. Two KLayout processes that share the temporary folder delete each other's files.

## Fix
The Makefile's layout rule runs each build with a temporary folder of its own (TMPDIR from mktemp -d) and removes it afterwards. Three builds of halim_cdsamp started together then all finished.
