# The settle deck in low-noise mode stopped at sf_cold and gain 8

`make gain-records` runs bench/settle.sp at gains 1, 2, 4 and 8 in both read modes. At sf_cold, gain 8, low-noise mode, ngspice stopped at 200.8 ns, 0.8 ns into the fall of rs_n, with "Timestep too small ... trouble with node vmid". Every other run of the grid, and the same point in standard mode, went through.

Cause: a numerical failure of the time-step control at that edge, not a circuit fault. The same netlist ran through and gave the same result either way it was loosened: with half the maximum time step (0.5 ns) settling was 153.10 ns and the output step 0.898 V, and with abstol at 0.1 pA 152.96 ns and 0.898 V.

Two fixes failed first. `.option abstol=1e-13` inside the deck's `.if (lownoise == 1)` branch applied in standard mode as well: settling at gain 4 at ss_cold moved from 189.43 to 189.44 ns, and at ff_hot the runs at gains 4 and 8 found no operating point in either mode. Set from the control block in low-noise mode alone, the same abstol left standard mode as it was, but the low-noise runs at ff_hot, gains 4 and 8, still found no operating point.

Fix: in low-noise mode the control block runs the transient with a 0.5 ns maximum step, from a `.csparam` copy of lownoise; standard mode, where the settle row is judged, keeps the 1 ns step. Every settle run of the records was rerun with this deck.
