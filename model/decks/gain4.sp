HALIM model check: one pixel read at gain 4 on transistors, dark and lit
.param vplate = 0.4
.param vmid = 1.8
.param light = 0

.include gain4_phases.inc

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid_drive 0 {vmid}
Rmid vmid_drive vmid 100

* BIAS
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias

* PIXEL
xpd0 pd0 0 halim_photodiode
xpix0 vdd 0 pd0 vmid rst0 sh0 plate0 rs0_n col vbl vbt halim_pixel
xcolumn col vdd 0 vbl vbt vmid rst_rows sh_rows pd_rows halim_column
xpd_rows pd_rows 0 halim_photodiode cj=3.15p  ; the column's other 126 photodiodes, dark

* CHARGE AMPLIFIER AT GAIN 4, TRIM AT MID-SCALE
Vgain0 gsel0_drive 0 {vdd}
Rgain0 gsel0_drive gsel0 1k
Vgain1 gsel1_drive 0 0
Rgain1 gsel1_drive gsel1 1k
Vgain2 gsel2_drive 0 0
Rgain2 gsel2_drive gsel2 1k
xamp vdd 0 col out sum vmid phi_rst phi_col gsel0 gsel1 gsel2 vbn vbp vbnc vbpc halim_cdsamp
xdac vdd 0 sum vmid phi_rst 0 0 0 0 0 vdd 0 halim_trimdac
xout_wire out 0 cparasitic c=150f
xadc out 0 cap_cmim w=25.82u l=25.82u

* COMPARATOR ON THE OUTPUT
xcmp vdd 0 out vmid strobe decision halim_comparator

.control
set num_threads=1
save out pd0

* The same row is read dark and then lit (a quarter of full scale), so both
* reads share one history of select, sample and float.
foreach light 0 1.8e-9
  alterparam light = $light
  reset
  tran 2n $&t_stop 0 20n

  * A failed meas keeps the value it had, so every figure starts at a sentinel.
  let pd_sample = 1e30
  let pd_rewrite = 1e30
  let out_level = 1e30
  meas tran pd_sample find v(pd0) at=$&t_lit_sample_end
  meas tran pd_rewrite find v(pd0) at=$&t_read_rewrite_end
  meas tran out_level find v(out) at=$&t_read_output
  echo "raw pd_sample $&pd_sample"
  echo "raw pd_rewrite $&pd_rewrite"
  echo "raw out $&out_level"
end
.endc
.end
