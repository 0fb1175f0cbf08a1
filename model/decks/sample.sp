HALIM model: column level against photodiode level, through the global sample, the plate step and the read
.param vmid = 1.8
.param vplate = 0.4
.param level = 1.8

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}

* PHASES
* The row is first read at the dark level, as the line before the frame leaves
* it, and deselected at 0.6 us. pd then moves to level, and the global sample
* follows after as long a float as in a frame: plate down and sh high at
* 4.93 us, sh low at 6.43 us, plate up at 6.53 us. The row is selected again
* 0.2 us later, as the first line after a frame does, and its column level is
* read when Cin takes the signal, 0.55 us after that.
Vpd pd_drive 0 pwl(0 {vmid} 0.7u {vmid} 0.8u {level})
Rpd pd_drive pd 1k
Vrst rst 0 0
Vsh sh_drive 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0 4.93u 0 4.932u {vdd} 6.43u {vdd} 6.432u 0)
Rsh sh_drive sh 1k
Vplate plate_drive 0 pwl(0 0 0.25u 0 0.252u {vplate} 4.93u {vplate} 4.932u 0 6.53u 0 6.532u {vplate})
Rplate plate_drive plate 1k
Vrs rs_drive 0 pwl(0 0 0.6u 0 0.602u {vdd} 6.73u {vdd} 6.732u 0)
Rrs rs_drive rs_n 1k
Vphi_rst phi_rst 0 {vdd}
Vphi_col phi_col 0 {vdd}

* PIXEL, COLUMN AND CHARGE AMPLIFIER IN RESET
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias
xpix vdd 0 pd vmid rst sh plate rs_n col vbl vbt halim_pixel
xcolumn col vdd 0 vbl vbt vmid vdd sh_rows pd_rows halim_column
xpd_rows pd_rows 0 halim_photodiode cj=3.15p  ; the column's other 126 photodiodes, dark
Rsh_rows sh_drive sh_rows 1k
xamp vdd 0 col out sum vmid phi_rst phi_col vdd vdd vdd vbn vbp vbnc vbpc halim_cdsamp
xout_wire out 0 cparasitic c=150f
xadc out 0 cap_cmim w=25.82u l=25.82u

.control
set num_threads=1
foreach level 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.65 1.7 1.75 1.8 1.85
  alterparam level = $level
  reset
  tran 2n 7.28u 0 10n
  let column = 1e30
  meas tran column find v(col) at=7.28u
  echo "raw column $level $&column"
end
.endc
.end
