HALIM hold: a row read on the first line after the sample against one read 1 ms later
.param vplate = 0.4
.param vmid = 1.8

.include ../spice/halim_column.spice
.include lib/photodiode.spice

* No node floats now that the trickle holds each deselected follower's source,
* so the run needs no shunt, and gmin is the droop deck's. With the droop
* deck's 1 fA abstol the operating point fails at ss_cold and ff_hot, so abstol
* keeps its default. The hold node of the row read late is printed as well,
* and moves as little as in the droop deck. The latches get a starting state.
.nodeset v(decision)=0 v(xcmp.qb)={vdd} v(xlsdn.n1)={vddl} v(xlsdn.n2)=0
.option gmin=1e-18
.ic v(xpix0.hold)=0 v(xpix1.hold)=0 v(xpix2.hold)=0 v(xpix3.hold)=0
.include hold_phases.inc

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid_drive 0 {vmid}
Rmid vmid_drive vmid 100

* BIAS
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias

* PIXELS
* Rows 0 and 2 are read on the first line after the sample, rows 1 and 3 after the hold.
xpd0 pd0 0 halim_photodiode
xpd1 pd1 0 halim_photodiode
xpd2 pd2 0 halim_photodiode
xpd3 pd3 0 halim_photodiode
xpix0 vdd 0 pd0 vmid rst0 sh0 plate0 rs0_n col vbl vbt halim_pixel
xpix1 vdd 0 pd1 vmid rst1 sh1 plate1 rs1_n col vbl vbt halim_pixel
xpix2 vdd 0 pd2 vmid rst2 sh2 plate2 rs2_n col vbl vbt halim_pixel
xpix3 vdd 0 pd3 vmid rst3 sh3 plate3 rs3_n col vbl vbt halim_pixel
xcolumn col vdd 0 vbl vbt vmid rst_rows sh_rows pd_rows halim_column
xpd_rows pd_rows 0 halim_photodiode cj=3.15p  ; the column's other 126 photodiodes, dark

* CHARGE AMPLIFIER AT GAIN 1, TRIM AT MID-SCALE
xamp vdd 0 col out sum vmid phi_rst phi_col vdd vdd vdd vbn vbp vbnc vbpc halim_cdsamp
xdac vdd 0 sum vmid phi_rst 0 0 0 0 0 vdd 0 halim_trimdac
xout_wire out 0 cparasitic c=150f
xadc out 0 cap_cmim w=25.82u l=25.82u

* COMPARATOR ON THE OUTPUT
xcmp vdd 0 out vmid strobe decision halim_comparator
xlsdn vdd vddl 0 decision decision_lv halim_lsdn
xcmp_buf cmp decision_lv vddl 0 sg13g2_buf_1

.control
set num_threads=1
save out pd1 pd3 pd0 pd2 xpix0.pfollow xpix0.hold xpix1.pfollow xpix1.hold
* Nothing switches during the hold, so a 0.2 us step limit keeps it cheap.
tran 2n $&t_stop 0 0.2u

* SAMPLES
let first_dark = 1e30
meas tran first_dark find v(out) at=$&t_first_dark_output
let first_lit = 1e30
meas tran first_lit find v(out) at=$&t_first_lit_output
let held_dark = 1e30
meas tran held_dark find v(out) at=$&t_held_dark_output
let held_lit = 1e30
meas tran held_lit find v(out) at=$&t_held_lit_output
let reread_dark = 1e30
meas tran reread_dark find v(out) at=$&t_reread_dark_output
let reread_lit = 1e30
meas tran reread_lit find v(out) at=$&t_reread_lit_output
let levels = vector(6)
let levels[0] = first_dark
let levels[1] = first_lit
let levels[2] = held_dark
let levels[3] = held_lit
let levels[4] = reread_dark
let levels[5] = reread_lit
if vecmax(abs(levels)) > 1e29
  echo "error: an output level was not measured"
  quit 1
end
if first_dark - first_lit < 0.2
  echo "error: the lit pixel does not read below the dark one"
  quit 1
end

* TRICKLE FLOOR
* After the rewrite's plate step only the trickle pulls the follower's source
* up with the hold node. Its source-gate voltage at the reselect is compared
* with the settled one of the dark pixel that has waited 1 ms.
let gate_reselect = 1e30
meas tran gate_reselect find v(xpix0.hold) at=$&t_first_dark_reselect
let source_reselect = 1e30
meas tran source_reselect find v(xpix0.pfollow) at=$&t_first_dark_reselect
let gate_first = 1e30
meas tran gate_first find v(xpix0.hold) at=$&t_first_dark_start
let source_first = 1e30
meas tran source_first find v(xpix0.pfollow) at=$&t_first_dark_start
let gate_held = 1e30
meas tran gate_held find v(xpix1.hold) at=$&t_first_dark_start
let gate_settled = 1e30
meas tran gate_settled find v(xpix1.hold) at=$&t_held_dark_start
let source_settled = 1e30
meas tran source_settled find v(xpix1.pfollow) at=$&t_held_dark_start
let levels = vector(7)
let levels[0] = gate_reselect
let levels[1] = source_reselect
let levels[2] = gate_settled
let levels[3] = source_settled
let levels[4] = gate_held
let levels[5] = gate_first
let levels[6] = source_first
if vecmax(abs(levels)) > 1e29
  echo "error: a follower level was not measured"
  quit 1
end
let psg_reselect_v = source_reselect - gate_reselect
let psg_settled_v = source_settled - gate_settled
let psg_short_mv = (psg_settled_v - psg_reselect_v) * 1e3
let psg_first_short_mv = (psg_settled_v - (source_first - gate_first)) * 1e3
let droop_held_mv = (gate_settled - gate_held) * 1e3

let hold_dark_mv = (held_dark - first_dark) * 1e3
let hold_lit_mv = (held_lit - first_lit) * 1e3
let rewrite_dark_mv = (reread_dark - first_dark) * 1e3
let rewrite_lit_mv = (reread_lit - first_dark) * 1e3
print first_dark first_lit held_dark held_lit hold_dark_mv hold_lit_mv
print psg_reselect_v psg_settled_v psg_short_mv psg_first_short_mv droop_held_mv
print reread_dark reread_lit rewrite_dark_mv rewrite_lit_mv
.endc
.end
