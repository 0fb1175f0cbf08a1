HALIM hold: a row read on the first line after the sample against one read 1 ms later
.param vplate = 0.4
.param vmid = 1.8

.include ../spice/halim_column.spice
.include lib/photodiode.spice

* The comparator's and the shifter's latches get a starting state. The 1 TOhm
* shunt that the short benches use would drain about 10 mV from a 1 pF hold
* node in 1 ms. Without any shunt the operating point fails at ff_hot, so a
* 10 TOhm shunt is used: it still moves a dark hold node by about 1 mV in 1 ms
* (0.1 mV at 100 TOhm, where ss_cold converges), so the figures here bound the
* pixel's own hold error from above.
.nodeset v(decision)=0 v(xcmp.qb)={vdd} v(xlsdn.n1)={vddl} v(xlsdn.n2)=0
.option rshunt=1e13
.include hold_phases.inc

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid_drive 0 {vmid}
Rmid vmid_drive vmid 100

* BIAS
xbias vdd 0 vbn vbl vbp vbnc vbpc halim_bias

* PIXELS
* Rows 0 and 2 are read on the first line after the sample, rows 1 and 3 after the hold.
xpd0 pd0 0 halim_photodiode
xpd1 pd1 0 halim_photodiode
xpd2 pd2 0 halim_photodiode
xpd3 pd3 0 halim_photodiode
xpix0 vdd 0 pd0 vmid rst0 sh0 plate0 rs0_n col vbl halim_pixel
xpix1 vdd 0 pd1 vmid rst1 sh1 plate1 rs1_n col vbl halim_pixel
xpix2 vdd 0 pd2 vmid rst2 sh2 plate2 rs2_n col vbl halim_pixel
xpix3 vdd 0 pd3 vmid rst3 sh3 plate3 rs3_n col vbl halim_pixel
xcolumn col vdd 0 halim_column

* CHARGE AMPLIFIER AT GAIN 1, TRIM AT MID-SCALE
xamp vdd 0 col out sum vmid phi_rst phi_col vdd vdd vdd vbn vbp vbnc vbpc halim_cdsamp
xdac vdd 0 sum vmid phi_rst 0 0 0 0 0 vdd halim_trimdac
xout_wire out 0 cparasitic c=150f
xadc out 0 cap_cmim w=25.82u l=25.82u

* COMPARATOR ON THE OUTPUT
xcmp vdd 0 out vmid strobe decision halim_comparator
xlsdn vdd vddl 0 decision decision_lv halim_lsdn
xcmp_buf cmp decision_lv vddl 0 sg13g2_buf_1

.control
set num_threads=1
save out pd1 pd3 pd0 pd2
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
let levels = vector(4)
let levels[0] = first_dark
let levels[1] = first_lit
let levels[2] = held_dark
let levels[3] = held_lit
if vecmax(abs(levels)) > 1e29
  echo "error: an output level was not measured"
  quit 1
end
if first_dark - first_lit < 0.2
  echo "error: the lit pixel does not read below the dark one"
  quit 1
end

let hold_dark_mv = (held_dark - first_dark) * 1e3
let hold_lit_mv = (held_lit - first_lit) * 1e3
print first_dark first_lit held_dark held_lit hold_dark_mv hold_lit_mv
.endc
.end
