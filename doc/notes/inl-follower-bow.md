# INL misses 1% at every corner

## What fails
The inl bench (nine pixels over 0.8 V at the photodiode, one lit frame after a dark frame that is read once, gain 1, endpoint line over the measured span) gives 1.07 to 1.65% on the schematic, worst at ff_hot (the CI run named in the README). The row asks for 1% at every corner. This is still open.

## Where it comes from
One schematic run at tt, before the rewrite timing change and without the dark frame, was split by stage. Each figure is the largest deviation from that stage's own endpoint line, as a share of its span.

| stage | deviation | share of span |
|---|---|---|
| photodiode to hold node (NMOS follower and in-pixel load) | 6.7 mV | 1.00% |
| hold node to column (PMOS follower, select, column source) | 2.4 mV | 0.37% |
| column to output (charge amplifier) | 1.2 mV | 0.19% |

The reset level read after the rewrite also rose by 9 mV from the dark to the full-scale pixel in that run. The follower bow is the body effect of the substrate NMOS, whose gain falls from about 0.85 to 0.80 over the swing, plus the knee of the in-pixel load at the bright end (see pixel-load-knee.md). A follower in an isolated p-well tied to its source removed most of the bow but raised every level by about 0.25 V and starved the column source at fs_hot (see row-select-body-effect.md).

## What was tried

| change | inl at tt | inl at ff_hot |
|---|---|---|
| none, first read after power-up, no dark frame | 1.46% | not run |
| rst falls 0.2 us after sh rises in the rewrite (kept, see rewrite-reset-edge.md) | 1.29% | not run |
| as above, with a dark frame read once before the lit frame (kept, the bench as it stands) | 1.50% | 1.65% |
| as above, with the row deselected just before sh falls instead of at 0.7 us | 1.47% | 1.75% |

The dark frame makes the bench read every pixel in the state it has after the power-up trim. Without it, the first selection of each pixel after the operating point lifted its dark read by about 12 mV, which partly hid the bow. The last change was dropped because it made ff_hot worse.

## Next steps
- The isolated-well follower together with about 0.25 V less on the column, for example from a wider PMOS follower.
- A lower gate drive for the in-pixel load, so that it runs in weak inversion as the plan intended.
- A signal-independent source level for the PMOS follower before the rewrite's reselect.

## Fix
The NMOS follower now sits in an isolated p-well tied to its source, the in-pixel load runs in weak inversion on vbl, and a bleed device keeps the follower tracking while sh is low (see follower-gate-coupling.md). The column source grew to 60 uA, which keeps 0.2 V or more of room at fs_hot. With the PMOS follower at 40/0.45 um the hold-to-column stage alone gave 0.81% at tt, from the short channel's output conductance, so the follower is 30/0.5 um (see pmos-follower-float-drift.md). The nine levels now span 0.8 V at the photodiode (7.2 nA for 3 us). The inl bench gave 0.66 to 0.78% over the five corners on the schematic before the layouts went in.
