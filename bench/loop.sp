Charge amplifier loop gain at the four gain settings and in reset

* The loop is never opened. An AC source on vmid drives the non-inverting input,
* and the return ratio is read as T = v(sum) / (v(vmid) - v(sum)), which is
* Middlebrook's voltage injection placed at the OTA's own input. A 1 TH inductor
* from out to sum holds the DC point while phi_rst is low and is open at every
* frequency of interest. The transient that writes the hold node (below) stops
* with a timestep error with 1 TH inductors in it, so tie_l is 1 uH there.

.include ../spice/halim_column.spice
.include lib/latch_shunt.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vmid_src vmid_in 0 dc 1.8 ac 1
rmid vmid_in vmid 100

* A quiet copy of vmid feeds the pixel, comparator and DAC, so that the only AC
* input is the OTA's own.
vmid_quiet vmid_q 0 1.8

* BIAS
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias
xcw_vbn vbn 0 cparasitic c=50f
xcw_vbp vbp 0 cparasitic c=50f

* PHASES AND GAIN PINS
* Each level is 0 or 1 and scales vdd.
.param reset_level=0 sel0=1 sel1=1 sel2=1
vphi_rst phi_rst_in 0 {reset_level*vdd}
rphi_rst phi_rst_in phi_rst 1k
vphi_col phi_col_in 0 {vdd}
rphi_col phi_col_in phi_col 1k
vg0 g0_in 0 {sel0*vdd}
rg0 g0_in gsel0 1k
vg1 g1_in 0 {sel1*vdd}
rg1 g1_in gsel1 1k
vg2 g2_in 0 {sel2*vdd}
rg2 g2_in gsel2 1k

* PIXEL IN READOUT
* The row is selected and the photodiode is clamped at vrst (rst high), as in a
* line. sh falls at 0.5 us with the plate at the sampling level, and the plate
* then steps to its readout level, so a short transient writes a dark level on
* the hold node through the pixel's own sample switch.
.param plate_read=0.4 sh_level=1 plate_start=0
.csparam plate_read_value={plate_read}
vrs rs_in 0 0
rrs rs_in rs_n 1k
vrst_pix rst_pix_in 0 {vdd}
rrst_pix rst_pix_in rst 1k
vsh sh_in 0 pwl(0 {sh_level*vdd} 0.5u {sh_level*vdd} 0.502u 0)
rsh sh_in sh 1k
vplate plate_in 0 pwl(0 {plate_start} 0.6u {plate_start} 0.602u {plate_read})
rplate plate_in plate 1k
xcpd pd 0 cparasitic c=25f
xpixel vdd 0 pd vmid_q rst sh plate rs_n col vbl vbt halim_pixel
xcolumn col vdd 0 vbl vbt vmid vdd 0 pd_rows halim_column
xcpd_rows pd_rows 0 cparasitic c=3.15p  ; the column's other 126 photodiodes

* HOLD NODE TIE
* In readout only capacitors and off switches reach the hold node, so the AC
* operating point alone would leave it wherever the shunts put it. The level
* written by the transient is tied to it through 1 TH, a short at DC and open
* above 1 Hz. During the transient the 1e15 Ohm series resistor keeps the tie off.
.param hold_level=0 hold_tie=1e15 tie_l=1u
vhold hold_in 0 {hold_level}
rhold hold_in hold_mid {hold_tie}
lhold hold_mid xpixel.hold {tie_l}

* DEVICE UNDER TEST
xamp vdd 0 col out sum vmid phi_rst phi_col gsel0 gsel1 gsel2 vbn vbp vbnc vbpc halim_cdsamp
ldc out sum {tie_l}

* LOADS
* The comparator waits with strobe low and the trim DAC sits at mid-scale.
xcadc out 0 cap_cmim w=25.82u l=25.82u
xcw_out out 0 cparasitic c=0.15p
vstrobe strobe 0 0
xcmp vdd 0 out vmid_q strobe decision halim_comparator
xdac vdd 0 sum vmid_q phi_rst 0 0 0 0 0 vdd 0 halim_trimdac

.control
set num_threads=1
setplot const
let margins = vector(5)
let ugf_hz = -1
let open_gain = -1
let index = 0

* DARK LEVEL ON THE HOLD NODE
save v(xpixel.hold) v(col) v(sum) v(vmid) v(out)
tran 1n 1.2u
let hold_dark = 1e30
meas tran hold_dark find v(xpixel.hold) at=1.15u
if hold_dark > 1e29
  echo "error: hold level was not measured"
  quit 1
end
* Vectors die with the transient's plot, so the level is kept in a variable.
set hold_dark_text = $&hold_dark
alterparam hold_level = $hold_dark_text
alterparam hold_tie = 1
alterparam tie_l = 1e12
alterparam sh_level = 0
alterparam plate_start = $&plate_read_value
reset
op
let col_v = v(col)
let hold_dark_v = $hold_dark_text
let hold_op_v = v(xpixel.hold)
if abs(hold_op_v - hold_dark_v) > 1m
  echo "error: hold node left the dark level at the operating point"
  quit 1
end
print hold_dark_v hold_op_v col_v

* GAIN SETTINGS THEN RESET (gain 0)
* gsel 111, 011, 001, 000 give gains 1, 2, 4, 8. The reset phase is run at
* gain 8, where the least feedback capacitance bypasses the reset switch.
foreach gain 1 2 4 8 0
  if $gain = 2
    alterparam sel2=0
  end
  if $gain = 4
    alterparam sel1=0
  end
  if $gain = 8
    alterparam sel0=0
  end
  if $gain = 0
    alterparam reset_level=1
  end
  reset
  ac dec 40 10 1g

  let loopgain = v(sum) / (v(vmid) - v(sum))
  let magnitude = mag(loopgain)
  let phase = 180 / pi * cph(loopgain)
  let crossing = -1
  let crossing_phase = 1e30
  meas ac crossing when magnitude=1 fall=1
  meas ac crossing_phase find phase at=crossing
  if crossing > 0
    let margins[index] = 180 + crossing_phase
  else
    echo "error: loop gain never crosses unity at gain $gain (0 is reset)"
    let margins[index] = -999
  end
  if crossing_phase > 1e29
    echo "error: no phase at the crossing at gain $gain (0 is reset)"
    let margins[index] = -999
  end

  if $gain = 4
    let ugf_hz = crossing
    let amplifier = mag(v(out) / (v(vmid) - v(sum)))
    let open_gain = 20 * log10(amplifier[0])
  end
  let index = index + 1
end

* FIGURES
let pm_g1_deg = margins[0]
let pm_g2_deg = margins[1]
let pm_g4_deg = margins[2]
let pm_g8_deg = margins[3]
let pm_rst_deg = margins[4]
let pm_deg = vecmin(margins)
let ugf_mhz = ugf_hz / 1e6
let dc_gain_db = open_gain
print pm_g1_deg pm_g2_deg pm_g4_deg pm_g8_deg pm_rst_deg pm_deg
print ugf_mhz dc_gain_db
.endc
.end
