HALIM model: PMOS follower transfer, column bandwidth and read noise
.param vmid = 1.8
.param vplate = 0.4
.param hold_dark = 1.0
.param boost = 0.39

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid} ac 0

* PHASES
* Read with the row selected, rst high and the plate at its readout level. The
* hold node is driven from outside the pixel; Cin sits on the column with the
* amplifier in reset.
Vrst rst 0 {vdd}
Vsh sh 0 0
Vplate plate 0 {vplate} ac 0
Vrs rs_n 0 0
Vphi_rst phi_rst 0 {vdd}
Vphi_col phi_col 0 {vdd}
Vgain0 gsel0 0 {vdd}
Vgain1 gsel1 0 {vdd}
Vgain2 gsel2 0 {vdd}
Vhold xpix.hold 0 {hold_dark + boost} ac 0

* PIXEL, COLUMN AND CHARGE AMPLIFIER
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias
xpd pd 0 halim_photodiode
xpix vdd 0 pd vmid rst sh plate rs_n col vbl vbt halim_pixel
xcolumn col vdd 0 vbl vbt vmid vdd 0 pd_rows halim_column
xpd_rows pd_rows 0 halim_photodiode cj=3.15p  ; the column's other 126 photodiodes, dark
xamp vdd 0 col out sum vmid phi_rst phi_col gsel0 gsel1 gsel2 vbn vbp vbnc vbpc halim_cdsamp
xdac vdd 0 sum vmid phi_rst 0 0 0 0 0 vdd 0 halim_trimdac
* The summing node floats while phi_rst is low. This inductor closes the loop
* for the operating point only and is open above 1 kHz.
Lloop_dc out sum 1e9
* The trim DAC's series node floats too, and with its 235 units the amplify
* operating point at sf_cold was not found without a DC path for it.
Lmid_dc xdac.mid vmid 1e9
xout_wire out 0 cparasitic c=150f
xadc out 0 cap_cmim w=25.82u l=25.82u

.control
set num_threads=1

* READ TRANSFER
op
dc vhold 0.2 2.0 0.01
wrdata read_transfer.txt v(col)

* COLUMN BANDWIDTH
op
alter vhold acmag = 1
ac dec 20 10k 1g
wrdata column_response.txt v(col)
alter vhold acmag = 0

* COLUMN SAMPLE ON CIN
* The noise across Cin when phi_col falls, with the hold node driven quietly
noise v(xamp.colin, sum) Vmid dec 20 1k 10g
echo "raw column_rms $&onoise_total"

* AMPLIFY
* phi_rst low, at each gain setting (gain codes 1, 2, 4, 8)
alter vphi_rst dc = 0
op
noise v(out) Vmid dec 20 1k 10g
echo "raw amplify_rms_1 $&onoise_total"
alter vgain2 dc = 0
op
noise v(out) Vmid dec 20 1k 10g
echo "raw amplify_rms_2 $&onoise_total"
alter vgain1 dc = 0
op
noise v(out) Vmid dec 20 1k 10g
echo "raw amplify_rms_4 $&onoise_total"
alter vgain0 dc = 0
op
noise v(out) Vmid dec 20 1k 10g
echo "raw amplify_rms_8 $&onoise_total"
.endc
.end
