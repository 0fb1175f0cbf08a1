HALIM linearity: nine pixels at nine photodiode levels read at gain 1
.param vplate = 0.4
.param vmid = 1.8

.include ../spice/halim_column.spice
.include lib/photodiode.spice
.include lib/latch_shunt.spice
.include inl_phases.inc

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid_drive 0 {vmid}
Rmid vmid_drive vmid 100

* BIAS
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias

* PIXELS
xpd0 pd0 0 halim_photodiode
xpd1 pd1 0 halim_photodiode
xpd2 pd2 0 halim_photodiode
xpd3 pd3 0 halim_photodiode
xpd4 pd4 0 halim_photodiode
xpd5 pd5 0 halim_photodiode
xpd6 pd6 0 halim_photodiode
xpd7 pd7 0 halim_photodiode
xpd8 pd8 0 halim_photodiode
xpix0 vdd 0 pd0 vmid rst0 sh0 plate0 rs0_n col vbl vbt halim_pixel
xpix1 vdd 0 pd1 vmid rst1 sh1 plate1 rs1_n col vbl vbt halim_pixel
xpix2 vdd 0 pd2 vmid rst2 sh2 plate2 rs2_n col vbl vbt halim_pixel
xpix3 vdd 0 pd3 vmid rst3 sh3 plate3 rs3_n col vbl vbt halim_pixel
xpix4 vdd 0 pd4 vmid rst4 sh4 plate4 rs4_n col vbl vbt halim_pixel
xpix5 vdd 0 pd5 vmid rst5 sh5 plate5 rs5_n col vbl vbt halim_pixel
xpix6 vdd 0 pd6 vmid rst6 sh6 plate6 rs6_n col vbl vbt halim_pixel
xpix7 vdd 0 pd7 vmid rst7 sh7 plate7 rs7_n col vbl vbt halim_pixel
xpix8 vdd 0 pd8 vmid rst8 sh8 plate8 rs8_n col vbl vbt halim_pixel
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
save out vmid col pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8
tran 2n $&t_stop 0 20n

* SAMPLES
* A failed meas keeps the value it had, so every sample starts at a sentinel
* that the post script refuses.
let pd0_start = 1e30
meas tran pd0_start find v(pd0) at=$&t_lit_exposure_start
echo "raw pd0_start $&pd0_start"
let pd0_end = 1e30
meas tran pd0_end find v(pd0) at=$&t_lit_exposure_end
echo "raw pd0_end $&pd0_end"
let out_read0 = 1e30
meas tran out_read0 find v(out) at=$&t_read0_output
echo "raw out_read0 $&out_read0"
let pd1_start = 1e30
meas tran pd1_start find v(pd1) at=$&t_lit_exposure_start
echo "raw pd1_start $&pd1_start"
let pd1_end = 1e30
meas tran pd1_end find v(pd1) at=$&t_lit_exposure_end
echo "raw pd1_end $&pd1_end"
let out_read1 = 1e30
meas tran out_read1 find v(out) at=$&t_read1_output
echo "raw out_read1 $&out_read1"
let pd2_start = 1e30
meas tran pd2_start find v(pd2) at=$&t_lit_exposure_start
echo "raw pd2_start $&pd2_start"
let pd2_end = 1e30
meas tran pd2_end find v(pd2) at=$&t_lit_exposure_end
echo "raw pd2_end $&pd2_end"
let out_read2 = 1e30
meas tran out_read2 find v(out) at=$&t_read2_output
echo "raw out_read2 $&out_read2"
let pd3_start = 1e30
meas tran pd3_start find v(pd3) at=$&t_lit_exposure_start
echo "raw pd3_start $&pd3_start"
let pd3_end = 1e30
meas tran pd3_end find v(pd3) at=$&t_lit_exposure_end
echo "raw pd3_end $&pd3_end"
let out_read3 = 1e30
meas tran out_read3 find v(out) at=$&t_read3_output
echo "raw out_read3 $&out_read3"
let pd4_start = 1e30
meas tran pd4_start find v(pd4) at=$&t_lit_exposure_start
echo "raw pd4_start $&pd4_start"
let pd4_end = 1e30
meas tran pd4_end find v(pd4) at=$&t_lit_exposure_end
echo "raw pd4_end $&pd4_end"
let out_read4 = 1e30
meas tran out_read4 find v(out) at=$&t_read4_output
echo "raw out_read4 $&out_read4"
let pd5_start = 1e30
meas tran pd5_start find v(pd5) at=$&t_lit_exposure_start
echo "raw pd5_start $&pd5_start"
let pd5_end = 1e30
meas tran pd5_end find v(pd5) at=$&t_lit_exposure_end
echo "raw pd5_end $&pd5_end"
let out_read5 = 1e30
meas tran out_read5 find v(out) at=$&t_read5_output
echo "raw out_read5 $&out_read5"
let pd6_start = 1e30
meas tran pd6_start find v(pd6) at=$&t_lit_exposure_start
echo "raw pd6_start $&pd6_start"
let pd6_end = 1e30
meas tran pd6_end find v(pd6) at=$&t_lit_exposure_end
echo "raw pd6_end $&pd6_end"
let out_read6 = 1e30
meas tran out_read6 find v(out) at=$&t_read6_output
echo "raw out_read6 $&out_read6"
let pd7_start = 1e30
meas tran pd7_start find v(pd7) at=$&t_lit_exposure_start
echo "raw pd7_start $&pd7_start"
let pd7_end = 1e30
meas tran pd7_end find v(pd7) at=$&t_lit_exposure_end
echo "raw pd7_end $&pd7_end"
let out_read7 = 1e30
meas tran out_read7 find v(out) at=$&t_read7_output
echo "raw out_read7 $&out_read7"
let pd8_start = 1e30
meas tran pd8_start find v(pd8) at=$&t_lit_exposure_start
echo "raw pd8_start $&pd8_start"
let pd8_end = 1e30
meas tran pd8_end find v(pd8) at=$&t_lit_exposure_end
echo "raw pd8_end $&pd8_end"
let out_read8 = 1e30
meas tran out_read8 find v(out) at=$&t_read8_output
echo "raw out_read8 $&out_read8"
.endc
.end
