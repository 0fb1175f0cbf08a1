HALIM model: open-loop gain against output level and closed-loop bandwidth at gain 4
.param vmid = 1.8
.param vcol = 2.2
.param shift = 0

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}

* AMPLIFY PHASE AT GAIN 4
Vphi_rst phi_rst 0 0
Vphi_col phi_col 0 {vdd}
Vgain0 gsel0 0 {vdd}
Vgain1 gsel1 0 0
Vgain2 gsel2 0 0
Vcol col_drive 0 {vcol} ac 0
Rcol col_drive col 1k

* CHARGE AMPLIFIER WITH ITS LOADS
* The inductor and shift source set the output's DC level, shift above the
* summing node, and are open at every frequency of interest.
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias
xcolumn col vdd 0 vbl vbt vmid vdd 0 pd_rows halim_column
xpd_rows pd_rows 0 halim_photodiode cj=3.15p  ; the column's other 126 photodiodes, dark
xamp vdd 0 col out sum vmid phi_rst phi_col gsel0 gsel1 gsel2 vbn vbp vbnc vbpc halim_cdsamp
xdac vdd 0 sum vmid phi_rst 0 0 0 0 0 vdd 0 halim_trimdac
Lloop_dc out level 1e15
Vshift level sum {shift}
xout_wire out 0 cparasitic c=150f
xadc out 0 cap_cmim w=25.82u l=25.82u
xcmp vdd 0 out vmid strobe decision halim_comparator
Vstrobe strobe 0 0

.control
set num_threads=1

* OPEN-LOOP GAIN
* At 1 Hz the OTA sits on its DC gain, read across its own terminals.
foreach shift -1.1 -0.9 -0.7 -0.5 -0.3 -0.1 0 0.2
  alterparam shift = $shift
  reset
  op
  let level = v(out)
  set level = "$&level"
  alter vcol acmag = 1
  ac lin 1 1 1
  let gain = mag(v(out) / (v(vmid) - v(sum)))
  echo "raw open_loop $level $&gain"
  alter vcol acmag = 0
end

* CLOSED-LOOP RESPONSE
alterparam shift = 0
reset
op
echo "raw balanced_sum $&v(sum)"
alter vcol acmag = 1
ac dec 40 1 1g
wrdata closed_loop.txt v(out)
alter vcol acmag = 0

.endc
.end
