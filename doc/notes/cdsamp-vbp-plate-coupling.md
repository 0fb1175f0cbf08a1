# Coupling of out onto the vbp decoupling plate

## What failed

Once the column source was raised to 60 uA (48 um, 6 fingers), the settle bench on the extracted charge amplifier gave 342 ns at ss_cold and 350 ns at fs_hot. The schematic gave 191 ns and 158 ns. After the step, out went about 1.3 mV past its final value and took several hundred nanoseconds to come back.

## Cause

out still coupled 3.8 fF to vbp. With only that capacitor removed from the extracted netlist, the bench at ss_cold gave 188 ns again, while removing the 3.8 fF from col to vbp changed nothing. About 2 fF came from the Metal5 bottom plate of the vbp decoupling capacitor, which lies over two out tracks. Another 0.6 fF came from the Metal3 track that takes vbp to that plate, which ran two tracks from out with only vdd between them. The larger column source turns the same vbp kick into 1.5 times the column current error, and at gain 4 out carries four times the resulting col error.

## Fix

- A Metal4 shield on vdd lies between the vbp plate and the tracks below it. It is split in two through the plate's via hole, because Metal4 wider than 30 um needs slits (Slt.c.M4).
- A vss track separates out from vbp in the channel above the top sources.

After extraction out couples 0.4 fF to vbp. The shield adds about 110 fF from vbp to vdd and 3 to 10 fF to out, mirror and the folding nodes. The loop bench with the extracted amplifier gives a phase margin of 71.4 deg at ff_hot.

| corner | settle, schematic | settle, extracted |
|---|---|---|
| ss_cold | 190 ns | 184 ns |
| fs_hot | 157 ns | 155 ns |
