HALIM noise estimate in both modes: .noise of each phase plus sampled kT/C, referred to the photodiode at gain 1
.param vplate = 0.4
.param vmid = 1.8
.csparam vdd_value = {vdd}
.csparam vplate_value = {vplate}

.include ../spice/halim_column.spice
.include lib/photodiode.spice
.include lib/latch_shunt.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid_drive 0 {vmid} ac 0
Rmid vmid_drive vmid 100

* PHASES
* Each phase is a DC state set by alter. Sources sit behind 1 kOhm as in the
* transient benches.
Vrst rst_drive 0 0
Rrst rst_drive rst 1k
Vsh sh_drive 0 {vdd}
Rsh sh_drive sh 1k
Vplate plate_drive 0 0 ac 0
Rplate plate_drive plate 1k
Vrs rs_n_drive 0 {vdd}
Rrs rs_n_drive rs_n 1k
Vphi_rst phi_rst_drive 0 0
Rphi_rst phi_rst_drive phi_rst 1k
Vphi_col phi_col_drive 0 0
Rphi_col phi_col_drive phi_col 1k
Vstrobe strobe 0 0

* PIXEL, COLUMN AND BIAS
xpd pd 0 halim_photodiode
Iprobe 0 pd dc 0 ac 0
* The photodiode floats while rst is low, and the summing node while phi_rst
* is low. These inductors give each its level in the operating point (the
* dark photodiode at vrst, the summing node closed around the OTA so that out
* settles at its reference level) and are open above 1 kHz, where the noise is
* integrated: 6 TOhm at 1 kHz.
Lpd_dc vmid pd 1e9
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias
xpix vdd 0 pd vmid rst sh plate rs_n col vbl vbt halim_pixel
xcolumn col vdd 0 vbl vbt vmid vdd 0 pd_rows halim_column
xpd_rows pd_rows 0 halim_photodiode cj=3.15p  ; the column's other 126 photodiodes, dark

* CHARGE AMPLIFIER AT GAIN 1, TRIM AT MID-SCALE
xamp vdd 0 col out sum vmid phi_rst phi_col vdd vdd vdd vbn vbp vbnc vbpc halim_cdsamp
xdac vdd 0 sum vmid phi_rst 0 0 0 0 0 vdd 0 halim_trimdac
Lloop_dc out sum 1e9

* HOLD NODE
* In the read phases the hold node floats at DC, and its operating point would
* collapse toward 0 V. This inductor gives it the boosted dark level, the level
* sampled in the first phase plus 0.98 of the plate step (1 pF against about
* 20 fF of device and wiring capacitance); Rhold_dc opens it while sampling.
Lhold_dc xpix.hold hold_dc 1e9
Rhold_dc hold_dc hold_level 1e15
Vhold_level hold_level 0 1.5

* LOADS
xout_wire out 0 cparasitic c=150f
xadc out 0 cap_cmim w=25.82u l=25.82u
xcmp vdd 0 out vmid strobe decision halim_comparator
xlsdn vdd vddl 0 decision decision_lv halim_lsdn
xcmp_buf cmp decision_lv vddl 0 sg13g2_buf_1

.control
set num_threads=1
op
echo "raw temp_c $&@rmid[temp]"
let level = v(xpix.hold) + 0.98 * vplate_value
set hold_read = "$&level"

* GLOBAL SAMPLE
* rst low, sh high, plate at the sampling level, row deselected. The noise
* across the hold capacitor, integrated over the sampling bandwidth, is what
* sh freezes. It is taken across the capacitor, because the plate driver's
* resistance moves both plates together above the follower's bandwidth.
noise v(xpix.hold, plate) Vmid dec 20 1k 10g
echo "raw sample_rms $&onoise_total"
alter iprobe acmag = 1
ac lin 1 100k 100k
let follower_gain = mag(v(xpix.hold) / v(pd))
let pd_capacitance = 1 / (2 * pi * 100e3 * mag(v(pd)))
echo "raw follower_gain $&follower_gain"
echo "raw pd_capacitance $&pd_capacitance"
alter iprobe acmag = 0

* REWRITE UNDER RESET
* Low-noise mode's rewrite: as the global sample, with rst high. The reset
* switch's noise spreads over its own wide bandwidth, and the hold node keeps
* only what passes the follower and the sampling bandwidth.
alter vrst dc = $&vdd_value
op
noise v(xpix.hold, plate) Vmid dec 20 1k 10g
echo "raw rewrite_rms $&onoise_total"

* COLUMN SAMPLE ON CIN
* rst high, sh low, plate at the readout level, row selected, phi_col and
* phi_rst high. Cin keeps the noise across it when phi_col falls.
alter vhold_level dc = $hold_read
alter rhold_dc = 1
alter vrst dc = $&vdd_value
alter vsh dc = 0
alter vplate dc = $&vplate_value
alter vrs dc = 0
alter vphi_col dc = $&vdd_value
alter vphi_rst dc = $&vdd_value
op
noise v(xamp.colin, sum) Vmid dec 20 1k 10g
echo "raw column_rms $&onoise_total"
alter vplate acmag = 1
ac lin 1 10k 10k
let column_gain = mag((v(xamp.colin) - v(sum)) / v(xpix.hold))
echo "raw column_gain $&column_gain"
alter vplate acmag = 0

* AMPLIFY
* phi_rst low. Lloop_dc keeps out at its reset level in the operating point,
* as after a dark read.
alter vphi_rst dc = 0
op
noise v(out) Vmid dec 20 1k 10g
echo "raw amplify_rms $&onoise_total"
alter vplate acmag = 1
ac lin 1 10k 10k
let amplify_gain = mag(v(out) / v(xpix.hold))
echo "raw amplify_gain $&amplify_gain"
.endc
.end
