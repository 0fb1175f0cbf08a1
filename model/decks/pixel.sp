HALIM model: photodiode capacitance, sample-phase transfer and sampled noise of the pixel in both read modes
.param vmid = 1.8
.param vplate = 0.4
.csparam vdd_value = {vdd}

* The hold node floats while sh is low; a 1 TOhm shunt on every node gives it a
* level, 10^4 times the photodiode's reactance at 100 kHz.
.option rshunt=1e12

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid} ac 0
Vcol col 0 2.2

* PHASES
* Each phase is a DC state, set by alter. The photodiode node is driven, so its
* source current reads the node's capacitance. Rpd is noiseless, and it is
* opened for the rewrite under reset so that the reset switch alone holds the
* photodiode there.
Vrst rst 0 0
Vsh sh 0 0
Vplate plate_drive 0 {vplate}
Rplate plate_drive plate 1k
Vrs rs_n 0 {vdd}
Vpd pd_drive 0 {vmid} ac 0
Rpd pd_drive pd 1 noisy=0

* PIXEL
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias
xpd pd 0 halim_photodiode
xpix vdd 0 pd vmid rst sh plate rs_n col vbl vbt halim_pixel
xcolumn col vdd 0 vbl vbt vmid vdd 0 pd_rows halim_column
xpd_rows pd_rows 0 halim_photodiode cj=3.15p  ; the column's other 126 photodiodes, dark

.control
set num_threads=1

* EXPOSURE
* rst and sh low, the plate at its readout level
op
alter vpd acmag = 1
ac lin 1 100k 100k
let pd_capacitance = abs(imag(i(vpd))) / (2 * pi * 100e3)
echo "raw pd_capacitance $&pd_capacitance"
alter vpd acmag = 0

* GLOBAL SAMPLE
* sh high with the plate at its sampling level; the hold node follows pd.
alter vsh dc = $&vdd_value
alter vplate dc = 0
dc vpd 0.8 1.9 0.01
wrdata sample_transfer.txt v(xpix.hold)
op
noise v(xpix.hold, plate) Vmid dec 20 1k 10g
echo "raw sample_rms $&onoise_total"

* REWRITE UNDER RESET
* As the global sample, with rst high and the photodiode left to the reset
* switch. The hold node keeps its own sampling noise and what of the switch's
* noise passes the follower and the sampling bandwidth.
alter vrst dc = $&vdd_value
alter rpd = 1e15
op
noise v(xpix.hold, plate) Vmid dec 20 1k 10g
echo "raw rewrite_rms $&onoise_total"
.endc
.end
