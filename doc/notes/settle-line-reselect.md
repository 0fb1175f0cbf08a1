# Settling at gain 4 with the row selected at the line's own time

## What failed

The settle bench kept the row selected from the first sample to the step, so the bias lines had long recovered before phi_col rose. The line deselects the row through the rewrite (1.15 us) and selects it again at 3.05 us, only 0.3 us before phi_col rises at 3.35 us. With reselect = 1, which times the bench as the line does, the extracted pixel and amplifier gave the following (`signoff sim signoff/halim.toml settle --at reselect=1`, commit 1f454d1):

| corner | settle_ns, held selection | settle_ns, line timing |
|---|---|---|
| tt | 161.5 | 611.7 |
| ss_cold | 189.4 | 621.1 |
| ff_hot | | 601.4 |
| sf_cold | | 592.4 |
| fs_hot | | 640.4 |

## Cause

While no row is selected the column source (xmcol, 48/2 um on vbp) pulls col up to vdd and falls into triode with no current. Selecting a row pulls col down by about 1.2 V, xmcol returns to saturation, and the change of its channel charge and overlap couples into vbp through its gate. On the schematic amplifier at tt vbp jumped by about 9 mV at each edge and took about 1 us to recover, with vbn, vbpc and vbt moving by 3 to 10 mV as the beta multiplier's loop followed. The column current drifted through the read, col with it, and out at four times the column's drift.

## What was tried

Each variant gives xmcol a gate line of its own, vbcol, from a PMOS diode inside halim_cdsamp fed by an NMOS mirror on vbn, so the kick stays on a line that recovers as a single diode and capacitor. They were run on copies of the schematic amplifier with the extracted pixel, first with a shorter deselection (1.15 to 1.7 us after t0) in a copy of the deck, all at ss_cold; noise at ff_hot and 70 C.

| variant | settle, line | settle, held | noise (mV rms) |
|---|---|---|---|
| landed amplifier | 525.0 | 195.5 | 0.6346 |
| 5 uA diode (4/2 um, mirror 1/2 um), 1.35 pF | 165.3 | 172.0 | 0.6472 |
| the same without the capacitor | 181.0 | 181.0 | |
| 10 uA diode (8/2 um, mirror 2/2 um), 1.35 pF | 177.2 | 177.3 | |
| 10 uA diode, 2.4 pF | 173.0 | | 0.6447 |
| 5 uA diode, 2.4 pF | 244.6 | | 0.6449 |
| 5 uA diode, mirror 2/4 um, 1.35 pF (kept) | 169.4 (line timing of the committed deck) | | 0.6447 |

A larger capacitor slows the line's own recovery. The variants' noise lies within 2.5 uV of each other and 10 to 13 uV above the landed amplifier's: the added term is the diode's and its mirror's own noise on the column source, which no size tried reduced by much, and a 10 uA line would cost 5 uA more of the supply for 2.5 uV. The 2/4 um mirror has four times the area of a 1/2 um device for the column current's matching, and its longer channel takes the column current to 58.4 uA at tt (op with col held at 2.3 V, extracted amplifier). A clamp on col that keeps xmcol in saturation was not tried: it would carry the column current through every deselected part of the line, about 26 uA more at tt in the 4.35 us line against the supply row's 300 uA.

## The first drawing

The first layout of the line put the vbn track for the mirror's gate next to phi_col in the channel between the bank's two rows. The extracted amplifier had 7.1 fF from phi_col to vbn, phi_col's rise kicked vbn by about 8 mV, and vbn now moves the column source, so settling at tt read 695 ns held and 697 ns with line timing (677 to 709 ns over the five corners). A vdd track now lies between vbn and phi_col. The phi_col to vbn capacitance is gone from the extracted netlist, and the bench at tt gives 154.3 ns held and 150.6 ns with line timing.

## Fix

- halim_cdsamp: xmcol's gate on vbcol, xmcdio (4/2 um diode, one twelfth of xmcol), xmcref (2/4 um on vbn, about 5 uA) and xcdec_col (30 by 30 um cap_cmim, vbcol to vdd). The capacitor lies over the switch bank below the sum line with its bottom plate on vdd, which shields vbcol from the col and phase tracks under it.
- The settle bench's reselect = 1 and the project's row settle_line hold the line's timing at every corner.
- The channel deck's column-source replica takes its gate from vbcol, and the startup bench probes vbcol as a seventh line.
