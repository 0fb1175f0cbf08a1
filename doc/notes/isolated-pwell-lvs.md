# Isolated p-well follower in LVS

The pixel's NMOS follower sits in the kit's isolbox (nBuLay under an n-well ring, 8 x 8 um outside) with a ptap1 inside tied to its source, so the follower has no body effect. signoff 1.6c checks LVS with Magic and netgen. Before drawing the pixel we tried the box on a one-transistor cell: one sg13_hv_nmos (w=4u l=1u) in an isolbox with its contact ring, a ptap1 beside the source in the box, and a ptap1 on vss outside. The schematic and the configuration were scratch files, run with `signoff extract` and `signoff run --only drc,lvs`.

## Forms tried

| form | schematic | result |
|---|---|---|
| A | MOS with its bulk on its source, plus `XI1 s vdd vss isolbox w=8u l=8u` | `signoff extract`: "Magic can't extract the isolbox of isonmos: name the project's own netlist as its 'extracted'". `signoff run`: "in the schematic, XI1 uses isolbox, which is neither a defined subcircuit nor a device of the kit", with the note "isonmos was extracted by the kit's KLayout deck, for its isolbox" |
| B | as A, with `extracted` naming Magic's netlist plus the isolbox line | the same LVS failure as A |
| C | as B, with the kit's diodes.lib in `[spice] include` | the same LVS failure as A |
| D | as B, with the box as a diode element (`DI1 s vdd vss isolbox ...`), the form the kit's KLayout reader takes | "XDI1 uses isolbox, which is neither a defined subcircuit nor a device of the kit" |
| E | MOS only, bulk on its source, no isolbox | DRC clean, LVS matches (1 device, 5 ports) |

The layout was the same in every form. Magic turns the p-well inside nBuLay into its own net, so in form E the follower's bulk and the tap land on the source net. Once signoff sees an isolbox in the schematic it moves the cell to the kit's KLayout deck, and that path does not know the kit's own isolbox subcircuit. We see no form in which the box itself is matched. This is a fault of the tool, not of the layout.

## What the pixel uses

The pixel uses form E. The isolation is still checked: with the isolbox removed from the one-transistor layout, LVS fails with "the ports s and vss are shorted (that net is the substrate's)", because the p-well tap then lands on the substrate.

What the simulated netlists lose is the box's two junction diodes:

- the p-well to n-well diode from follow to vdd, about 44 fF at zero bias (0.97 fF/um2 over 34.8 um2 and 0.44 fF/um over 23.6 um of edge in the kit's model), so about 28 fF at 2 V of reverse bias, and its leakage
- the nBuLay to substrate diode from vdd to vss

Magic extracts only about 1 fF of wiring between follow and vdd in its place.

## DRC around the box

The first layout of the cell failed three thick-oxide rules:

- TGO.b (0.27 um from thick oxide to active outside it), between the nmosHV's own oxide and the p-well tap
- NW.e1 (0.62 um of n-well around an n+ tie in thick oxide), when the oxide covered the box's ring
- NW.f1 (0.62 um from n-well to a p+ tie in thick oxide), with the tap 0.6 um from the ring

We now draw the thick oxide over the inside of the box only, 0.03 um inside its inner edge, and keep the oxide over the other devices 0.3 um outside the box. The p-well tap is 0.7 um or more from the ring.
