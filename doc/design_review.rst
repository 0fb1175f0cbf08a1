HALIM design review
===================

The plan was reviewed against the specification before design work started, once for normal operation, once for limits and mode changes and once for its budgets. Every finding below came with a worked failing case. The plan was changed as shown and no limit of the specification was eased. A second reading of the plan found the two pixel-timing cases P1 and P2. The revision after the first circuit was reviewed again against the specification, with runs of the settle and noise benches on copies of the netlists, and gave R12 to R15.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A soft reset held high through the hold keeps charging the photodiode as Vt ln(t), so the reference of row 0 sits 146 to 184 mV below that of row 127 and falls under light (about 4% INL). Only the signal sample sees the falling edge of rst (about 30 mV of feedthrough), and one trim code cannot cancel an offset that depends on the row.
     - blocker
     - The pixel uses a hard reset to vrst (tied to vmid, 1.8 V), which erases history. rst falls before the exposure and again in the rewrite, so both samples carry the same edge, and rst is high only between samples.
     - The channel bench prints offset_before_mv and trim_code at every corner. ``make records`` runs the hold bench, which reads a dark and a lit pixel on the first line and 1 ms after the sample at ss_cold and ff_hot. With the trickle, vbl's diode at 5 uA and no shunt in the bench, a row read 1 ms after the sample reads within 0.021 mV of the first row at ss_cold and within 0.062 mV at ff_hot, dark and lit (pixel and amplifier extracted, listed in the README).
   * - R2
     - With a 20 uA follower in the level table and a reset level that tracked vdd, the 40 uA column source at fs_hot had only 0.06 to 0.15 V and fell into triode at the dark level (about 3.5% INL).
     - major
     - The hard reset removes the tracking and the levels were recomputed at 40 uA. The column tops out near 2.5 V, which leaves at least 0.44 V at 3.0 V.
     - The channel bench prints column_room_mv (drain-source voltage of the column source above saturation at the dark level), which must be 50 mV or more. With the isolated-well follower, the 30/0.5 um PMOS follower and the 60 uA column source, the schematic channel runs gave 268 mV or more at fs_hot.
   * - R3
     - The settling budget summed to exactly 200 ns, mixed 128 and 250 rows and left out the comparator input. With them it reached 212 to 227 ns.
     - major
     - 128 rows and a 7.5 us line are used everywhere. The comparator is held to 0.3 pF on out, the budget counts cap wcs, and the OTA runs at 160 uA with gm of at least 0.65 mS and 40 uA of slew current.
     - The settle bench drives the column from a pixel on halim_column and loads out with halim_comparator and 1 pF, at every corner.
   * - R4
     - 0.8 V at the photodiode gives about 0.65 V at the output at gain 1, because both followers have a gain below 1. No gain setting maps 0.8 V to 1 V, and the hold capacitor bound taken at 1 V was too low.
     - major
     - The gain-1 span is stated as about 0.65 V, the full 1 V output range is used from gain 2 up, INL is taken over the measured span, and the hold capacitor is sized at both 1 V and the 0.65 V hold-node span.
     - The channel bench prints span_v and the inl bench prints span_v.
   * - R5
     - The CI time did not add up, because 40 mismatch runs of the whole channel took most of it.
     - minor
     - Trim and function share one channel bench (41 runs) that starts from a settled bias and uses a 4.35 us line.
     - Timed channel runs per corner and a timed whole sign-off run are recorded in the README.
   * - R6
     - A 1 us global sample cannot pull a 1 pF hold node from the reset level down to a bright level with a 1 uA load at ss_cold. It ends 10 to 30 mV short (1.5 to 4% INL).
     - major
     - The global sh pulse is 3 us, and every bench samples each level over a rewritten reset level.
     - The inl and droop benches start each level from the reset level. The droop bench prints hold_error_mv, the hold error at the fall of sh, with a recorded run at ss_cold.
   * - R7
     - The first trim decision reads a hold node that no frame has written (0 V after power-up), so the output sits at a rail and the MSB is forced. About half of the mismatch samples then end 14 to 15 mV off.
     - major
     - The trim starts with a dark frame and one discarded line, and the logic takes no decision on the discarded line.
     - The channel bench sets the hold nodes by .ic from hold_start, and ``make hold-start`` runs it from 0 V and from vdd. With the trickle in the pixel and the layouts extracted, the run at tt (listed in the README) ends at code 24 from both starts, with an offset after trim of -0.24 mV. Before the trickle it ended at codes 27 and 26, one LSB apart, because the sixth decision read within 0.2 mV of vmid in both. The first circuit's runs ended at 30 from both starts. The logic testbench (bench/logic/halim_ctrl_tb.sv) checks that the discarded line changes neither the code nor done, with cmp at 0 and at 1.
   * - R8
     - The stability row took the worst of the four gain settings and missed the reset phase, where the feedback factor is 1 through the reset switch. A 14 kOhm switch puts a pole below the 24 MHz crossover and leaves about 40 degrees.
     - major
     - loop.pm_deg is the worst of the four settings and the reset phase. The reset switch is at most 2 kOhm at ss_cold.
     - The loop bench prints all five margins at every corner.
   * - R9
     - The start-up row settled against the run's own final value, so a bias stuck at zero passed. The channel had no real bias, and the named corner crossings were never run.
     - major
     - startup compares with a forced-start reference current from the same deck and prints the run length when the reference is never reached. halim_channel contains halim_bias. fs_hot runs at 3.0 V, and sf_cold at 3.6 V with vddl at 1.08 V.
     - startup row at every corner, now with the bias loaded by the charge amplifier, the column and the pixels it drives. The planted fault bias_no_startup removes the start-up device and must fail it. ``make records`` runs the bias at ff, 70 C, 3.0 V and at ss, 0 C, 3.6 V.
   * - R10
     - The function rows had no mismatch, so the whole channel was never judged on a pattern readout with fixed-seed mismatch.
     - major
     - The function row at every corner takes 8 fixed-seed samples from the same channel runs as the offset row.
     - function row.
   * - R11
     - With only vdd, vss and vmid the smallest MIM gives a 1.5 to 1.8 mV LSB, and the untrimmed offset with the rst feedthrough reached 39 to 41 mV against a range of +/- 31 mV.
     - major
     - R1 removes the feedthrough difference. The DAC reaches a 1.2 mV LSB through a series capacitor, has a half-LSB shift and spans +/- 38 mV.
     - The channel bench prints trim_code and offset_before_mv. The final code must never be 0 or 63 over the samples, and offset_before_mv must stay within 60% of the range.
   * - P1
     - The global sample is stored with rs_n high, so the PMOS follower is off. Selecting the row turns it on and its gate couples about 15 fC onto the hold node, lifting it about 15 mV. A reset level rewritten with the row selected gets no lift, so a real frame reads about 15 mV high while trim lines, which read rewritten levels only, cancel it.
     - major
     - Superseded by R12 and R14.
     - See R12.
   * - P2
     - With sh low the in-pixel follower has no load, so its output creeps up by kT/q per e-fold of time, and its level when rst falls sets the charge left on the photodiode through the gate overlap. In a 128-row frame the last row rewrites 0.95 ms after the sample but is exposed 5 us after it, which gives about 5 mV of output offset that differs between rows.
     - major
     - A 50 nA bleed device on vbl now keeps the follower conducting whenever sh is low, so its output never floats. rst falls with sh low in the frame and in the rewrite alike, and sh rises after it in both (see the note on the follower's gate coupling).
     - Pixel and channel bench timing, checked by the phase generator's tests. The hold bench covers the 1 ms case (see R1).
   * - R12
     - A rewrite stored with the row selected carries no row-select turn-on lift, while a frame's first read carries all of it: 22 to 31 mV at gain 1 for a 20 um follower and 37 to 50 mV at 40 um, beyond the DAC's range once the untrimmed offset is added.
     - blocker
     - The rewrite writes the reset level with the row selected, so the follower's source starts from the same place whatever the previous signal was, then deselects the row before sh falls. Both samples are stored with the row deselected and phi_col low, and the row is selected again before phi_col rises.
     - The channel bench prints offset_before_mv on a fresh frame at code 100000, trim_code and offset_signed_mv, whose mean over the 41 runs must lie within 1.2 mV of zero. Figures are in the README under the CI run.
   * - R13
     - No listed settling lever alone reached the goal, and the nearest broke other rows: a 40 um follower quadruples the lift, an 80 uA column source takes the column room, and halving Cin raises the noise estimate to 1.14 mV rms.
     - major
     - Cin stays at 2 pF. The bias lines get 2.4 pF of MIM decoupling each, the comparator's preamplifier no longer loads out with a slow node, the column source runs at 60 uA, and the PMOS follower is 30/0.5 um, whose W/L of 60 gives the gm with 15 um2 of gate.
     - The settle row at every corner (183 ns at ss_cold with the pixel and amplifier extracted, in a ``signoff sim`` run), and the inl, droop, noise and supply rows and column_room_mv at their worst corners. The attempts are in the notes on settling, the comparator and the PMOS follower.
   * - R14
     - Fresh dark frames for the six trim decisions would add 46 to 69 us to each channel run and push CI past 30 minutes.
     - major
     - The rewrite is timed like the global sample: the plate is down for 1.6 us with the row deselected in both, and the global sample is 1.5 us with the in-pixel load at 2 uA. On the schematic this brought a rewrite within 0.4 mV of a first read at tt, but with the layouts extracted a first read sat about 4.5 mV below a rewrite. The match could not be shown, so each trim decision now reads the first line of a fresh dark frame with a 0.5 us exposure. The channel run is 89 us instead of 57 us, and CI takes longer than the 30 minutes aimed at (see the README).
     - The channel bench at tt and a stopped full run with the layouts (recorded in the note on the rewrite's float age), the phase generator's tests of equal float ages and of a fresh frame before every decision, and the CI time in the README.
   * - R15
     - Halving Cf with a halved series capacitor does not keep a 1.2 mV LSB, because the series node carries 63 units and 10 fF of wiring.
     - minor
     - Does not apply, since Cin and Cf keep their size.
     - The trimdac bench at tt prints the LSB: 2.42 fC at the summing node, 1.2 mV at the output at gain 1.

Beyond the specification
------------------------

The plan for the work beyond the specification was reviewed against the specification and the landed netlists, first as a whole and then step by step. The findings are R16 to R25. The trim search in one frame was then reviewed against the landed DAC, logic, amplifier and comparator, which gave R26 to R35. The hold step, the one-line trim search and low-noise mode are built. The slice's floorplan with the drawn comparator and shifters and the bank's bias are not built yet, and their rows stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - In low-noise mode the reset switch's turn-off step (about 30 to 60 mV) and the NMOS follower's change of operating point (about 30 mV) add to the untrimmed -2.8 to -9.9 mV, which gives -60 to -100 mV at the output against the DAC's +/- 38 mV.
     - blocker for the mode
     - A mode bit switches a coarse offset capacitor onto sum, sized from the step on the extracted pixel, and the trim runs in the mode that is read. Built: on the extracted pixel the low-noise dark output at code 32 sat 73 to 112 mV below vmid over the five corners, so halim_trimdac carries four 25.9 fF units on sum whose plate follows the centring capacitor's rail (vmid in reset, vss at the release) in low-noise mode and rests on vss otherwise. It lifts out by about 92 mV at gain 1. The mode pin reaches it through its own halim_lsup.
     - Rows lownoise_function, lownoise_offset and lownoise_trim_code: the low-noise channel bench (bench/channel_lownoise.sp) over 8 samples of pixel and amplifier mismatch at ff_hot in CI, with the five corners in ``make lownoise-records`` (README, Runs). In the CI run on commit 1692283 the readout gain was 0.945 to 0.966, the offset at most 1.70 mV and the code 11 to 16, and over the five corners every row was met with codes 11 to 48. The logic bench changes the mode both ways and returns to a mode that has its code, and the planted fault ctrl_mode_keeps_code fails it.
   * - R17
     - One halim_bias shared by 64 slices starts in 40 to 75 us against 10 us, and vbp recovers from a neighbour's slewing in about 5 us instead of 80 ns (1.5 mV at gain 1 to 6 mV at gain 4 onto a dark slice).
     - major
     - halim_bias becomes the bank's reference, and each slice rebuilds its lines from its own reference with a diode and local decoupling.
     - Not built yet. Planned: startup with the bank's lumped load and the neighbour row.
   * - R18
     - vbl shared by 8192 pixel loads is kicked about 50 mV by the global sample and recovers in about 8 us against the 3 us sample, so the dark level moves with the frame's mean.
     - major
     - vbl is rebuilt in each slice. Every bench's vbl carries a column's worth of loads.
     - Partly built: halim_column now carries the other 126 rows' loads on vbl as switched copies (see R23), in every bench that runs a pixel. The per-slice vbl and the bright-frame case are not built yet.
   * - R19
     - A trickle line fed by tens of nA settles in about 0.2 ms, long after the trim starts, and a hold written on a moving vbt carries about 4.5 mV of float-age offset into the trim.
     - major
     - vbt comes from a 1.5 uA diode of fifteen trickle units in halim_bias, and the startup bench probes vbt with the other lines.
     - startup row at five corners, with vbt among the probed lines and the whole column on vbl and vbt: 2.6 to 4.1 us, vbt settling in 2.0 to 2.8 us (CI run in the README). The planted fault vbt_diode_one_unit (the diode entered as one unit) fails it.
   * - R20
     - Low-noise channel runs at five corners, a per-pixel column and a neighbour frame would take CI well past 30 minutes.
     - minor
     - Low-noise channel at ff_hot only in CI, the rest as a make target, halim_column lumped, the neighbour row on one line.
     - Partly built: the low-noise channel runs at ff_hot in CI and at five corners in ``make lownoise-records``. The neighbour row is not built yet. The CI time is in the README.
   * - R21
     - The new rows would take CI from 25.6 to 37 to 43 minutes on 8 cores.
     - major
     - Each step pays for what it adds. The hold step was to go back to matched rewrites for the standard trim if a rewrite reads like a first read within 0.3 mV.
     - The hold bench prints rewrite_dark_mv, a dark row's re-read against its first read. With the trickle it is 5.16 mV at ss_cold and 16.1 mV at ff_hot (``make records``, pixel and amplifier extracted), so the trim stays on fresh dark frames. The CI time is in the README.
   * - R22
     - In low-noise mode a rewrite carries no turn-off step while the coarse capacitor adds about 80 mV, so a search on re-reads ends at 63.
     - blocker for the mode
     - Each low-noise decision reads the first line of a fresh dark frame in low-noise timing, and halim_ctrl keeps a code per mode. Built: halim_ctrl searches a mode the first time it is used after reset, shows 100000 while that search has not started, drops a search left open by a mode change, and never shows the other mode's code.
     - tests/test_phases.py checks that a fresh dark frame in low-noise timing, read by no other line, precedes every low-noise decision, on the low-noise power-up and on a search after a mode change, and that the check refuses a search on a standard frame or on a re-read. The logic bench covers both mode changes, a return to a searched mode and a change in mid-search. The low-noise channel bench ends on codes 11 to 16 at ff_hot over 8 samples (CI run on commit 1692283) and on codes 11 to 48 over the five corners (``make lownoise-records``).
   * - R23
     - Passive load gates on vbl give its capacitance but not its kick: only the few simulated pixels switch their loads at the global sample, so 1 to 4 mV of a real 30 to 50 mV kick is simulated.
     - major
     - The other rows' loads are switched copies: halim_column holds one 126-row front end (reset, NMOS follower, bleed, load switch and load, widths scaled) with its gates on rst_rows, sh_rows and vbl and its photodiode node from the bench.
     - Every bench that runs a pixel. The hold bench at ss_cold showed the kick: with vbl's diode at 2.5 uA, vbl rose 27 mV when the other rows' loads switched on, fell 30 mV when they switched off and was back within 0.1 mV only about 3 us later, so the first row's rewrite read 0.52 mV off. vbl's diode now carries 5 uA (see the note on the hold bench). The check of the lumped load against 128 extracted pixels and the bright-frame case are not built yet.
   * - R24
     - A trickle line on 30 nA misses the 10 us start-up, and too weak a trickle leaves the follower's source short of the hold node at the rewrite's reselect. The supply had 39 uA left at tt before the trickles.
     - major
     - Each trickle is a 0.5/5 um copy of the 1.5 uA vbt diode: 80 nA at ss_cold, 100 nA at tt, 135 nA at ff_hot (schematic bias).
     - The hold bench prints psg_short_mv, the follower's source-gate voltage at the rewrite's reselect against its settled value: 0.059 mV short at ss_cold and 0.085 mV at ff_hot (``make records``, extracted pixel). The supply row counts all 128 trickles and 128 bleeds (see the README).
   * - R25
     - The steps each held several steps' work, and the small blocks were to put their pins on slice tracks that nobody had set.
     - minor
     - The comparator and shifters are drawn in their own step, which first writes the slice's floorplan.
     - Not built yet.
   * - R26
     - A search that changes the code after phi_rst has fallen, with the DAC whose plates swapped between vss and vmid at the release: a set bit weighs 3.6 V on its unit at the release but 1.8 V when set later, so the search would find a code of half the weight and reach only codes 16 to 47 from 100000.
     - blocker for the one-line search
     - The DAC is unipolar: every plate sits at vss in reset and rises to vmid at the release or later if its bit is set, a 32-unit centring capacitor steps the other way, and the series capacitor grows from 27 to 140 units to keep the LSB.
     - The trimstep bench prints the LSB and the span at gain 1 with halim_cdsamp closing the loop. The search comparison (``make search-compare``) is in the README.
   * - R27
     - CI's budget was kept in wall minutes on 8 cores, but CI may run on 2 cores, where 11,200 CPU-seconds and the open steps' 4,000 pass 120 minutes.
     - major
     - The budget is kept in CPU-seconds as well, at most 12,000, and the one-line search comes first.
     - The README records the clean-clone CI run's wall and CPU time.
   * - R28
     - A smaller series capacitor or larger units cannot double the unit's weight at sum, Cu Cs / (C_mid + Cs).
     - major
     - A larger series capacitor: 140 units with the centring capacitor on the series node, which puts 147 fF on sum (trimdac bench at tt).
     - trimdac and trimstep benches; the noise row at every corner.
   * - R29
     - Comparing the one-line search with the six-frame search of the earlier DAC mixes the search with the DAC's new centring.
     - major
     - Both searches run on the new DAC, on the same netlists and seeds, as a make target outside CI.
     - ``make search-compare`` at tt, ss_cold and ff_hot over three samples each: no two codes more than one LSB apart (README).
   * - R30
     - No bench measured an in-line step, and an ideal source on sum cannot show charge lost through a reset switch still conducting at the release.
     - major
     - The trimstep bench closes the loop with halim_cdsamp and its reset switch at gain 1, and compares code changes 1 us after the release (32 to 16, 32 to 48, 0 to 1, 0 to 32) with the same changes at the release.
     - The project row trim_step (within 2% at every corner) and the planted fault trimdac_msb_swapping_unit, which it catches.
   * - R31
     - Settling judged by how far out still moves before a strobe misses slow tails, and the MSB is tested at the release, so the largest later step is 16 LSB.
     - minor
     - The error at each strobe is taken against the preamp's final value on the same code, from a bench that holds each code for 2 us.
     - The project row search_settle at ss_cold (searchsettle bench).
   * - R32
     - The CPU arithmetic of the plan disagreed with itself and left out the new runs.
     - minor
     - The channel run's CPU time is measured on one tt run before and after, and the new rows are counted.
     - The README's CI wall and CPU time and the channel run's time before and after.
   * - R33
     - The larger DAC puts about 100 fF more on sum, which lowers the feedback factor at gain 4 and costs settling at ss_cold.
     - major
     - The DAC's load is in every bench that loads sum, and loop, settle, gain4 and noise are rerun with it.
     - The settle, stability, gain4 and noise rows in CI (README).
   * - R34
     - The decisions settle at the comparator's preamp, whose rhigh loads give 46 ns with the strobe low and about 136 ns with it high, so 250 ns a decision leaves more than a quarter LSB.
     - major
     - 0.4 us a decision, a 50 ns strobe and the clock 60 ns after the strobe rises.
     - The project row search_settle: at most a quarter LSB at ss_cold.
   * - R35
     - An MSB unit left on the swapping rail weighs 33 units at the release and 32 in line, which moves the trimmed offset by 1.2 mV and fails no other row, and a fault on a channel row would rerun 41 channel runs.
     - major
     - The in-line step row holds each step within 2%, and the DAC fault is aimed at it.
     - The planted fault trimdac_msb_swapping_unit fails trim_step (5.9% at tt, on its own run).
   * - R36
     - Reselecting the row 0.3 us before phi_col swings col 1.2 V, which kicks vbp through the column source's gate; settling took 592 to 640 ns.
     - major
     - A local diode line for the column source.
     - Project row settle_line.
