HALIM model: output slew at gain 4 for a column step
.param vmid = 1.8
.param vcol = 2.2
.param step = 0.25

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}

* PHASES
* The amplifier leaves reset at 50 ns and the column steps up at 100 ns.
Vphi_rst phi_rst_drive 0 pwl(0 {vdd} 50n {vdd} 52n 0)
Rphi_rst phi_rst_drive phi_rst 1k
Vphi_col phi_col 0 {vdd}
Vgain0 gsel0 0 {vdd}
Vgain1 gsel1 0 0
Vgain2 gsel2 0 0
Vcol col_drive 0 pwl(0 {vcol} 100n {vcol} 102n {vcol+step})
Rcol col_drive col 1k

* CHARGE AMPLIFIER WITH ITS LOADS
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias
xcolumn col vdd 0 vbl vbt vmid vdd 0 pd_rows halim_column
xpd_rows pd_rows 0 halim_photodiode cj=3.15p  ; the column's other 126 photodiodes, dark
xamp vdd 0 col out sum vmid phi_rst phi_col gsel0 gsel1 gsel2 vbn vbp vbnc vbpc halim_cdsamp
xdac vdd 0 sum vmid phi_rst 0 0 0 0 0 vdd 0 halim_trimdac
xout_wire out 0 cparasitic c=150f
xadc out 0 cap_cmim w=25.82u l=25.82u
xcmp vdd 0 out vmid strobe decision halim_comparator
Vstrobe strobe 0 0

.control
set num_threads=1
tran 0.1n 600n 0 0.1n
wrdata step.txt v(out)
.endc
.end
