Charge amplifier settling for a 1 V output step at gain 4 (gain_code selects another gain)

.include ../spice/halim_column.spice
.include lib/latch_shunt.spice

* The trim DAC's series node must not drift while out settles.
.option rshunt=1e13

* The pixel samples a photodiode level of pd_level before the line and holds it
* with the plate at its readout level plate_low. The plate step to plate_high in
* the line moves the column by about 0.25 V and the output by about 1 V at gain 4.
* At other gains the step is scaled by 4 / gain, so the output still moves by
* about 1 V. gain_code 0 to 3 selects gains 1, 2, 4, 8 as in the channel, and
* lownoise = 1 switches the trim DAC's coarse offset capacitor as in low-noise mode.
.param pd_level=1.36 plate_low=0.3 plate_high=0.57 t0=0.2u
.param gain_code=2 lownoise=0

* reselect = 1 times the read as the line does: the row is deselected through
* the rewrite at 1.15 us, the plate steps at 2.75 us and the row is selected
* again at 3.05 us, 0.3 us before phi_col rises.
.param reselect=0
.param t_plate = {reselect == 1 ? t0+2.75u : t0+1u}
.param t_phi_col = {reselect == 1 ? t0+3.35u : t0+2u}
.param t_row_off = {t_phi_col + 1u}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vmid_src vmid_in 0 1.8
rmid vmid_in vmid 100

* BIAS
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias

* LINE TIMING
* rs_n low at 0, phi_rst low at 0.6, phi_col low at 0.65, plate step at 1.0,
* phi_col high at 2.0, rs_n high at 3.0 (us after t0). phi_rst and phi_col are
* already high at the operating point, because sum has no DC path otherwise.
.if (reselect == 1)
vrs rs_in 0 pwl(0 {vdd} {t0} {vdd} {t0+2n} 0 {t0+1.15u} 0 {t0+1.15u+2n} {vdd}
+ {t0+3.05u} {vdd} {t0+3.05u+2n} 0 {t_row_off} 0 {t_row_off+2n} {vdd})
.else
vrs rs_in 0 pwl(0 {vdd} {t0} {vdd} {t0+2n} 0 {t_row_off} 0 {t_row_off+2n} {vdd})
.endif
rrs rs_in rs_n 1k
vphi_col col_ph_in 0 pwl(0 {vdd} {t0+0.65u} {vdd} {t0+0.65u+2n} 0 {t_phi_col} 0 {t_phi_col+2n} {vdd})
rphi_col col_ph_in phi_col 1k
vphi_rst rst_ph_in 0 pwl(0 {vdd} {t0+0.6u} {vdd} {t0+0.6u+2n} 0)
rphi_rst rst_ph_in phi_rst 1k

* SAMPLE BEFORE THE LINE
* sh is high at the operating point, falls at 50 ns with the plate at the sampling
* level, and the plate then rises to its readout level.
vsh sh_in 0 pwl(0 {vdd} 50n {vdd} 52n 0)
rsh sh_in sh 1k
vplate plate_in 0 pwl(0 0 0.1u 0 0.102u {plate_low} {t_plate} {plate_low}
+ {t_plate+2n} {plate_low + (plate_high - plate_low) * 4 / pow(2, gain_code)})
rplate plate_in plate 1k
vrst_pix rst_pix_in 0 0
rrst_pix rst_pix_in rst 1k

* PHOTODIODE STAND-IN
vpd pd_in 0 {pd_level}
rpd pd_in pd 1k
xcpd pd 0 cparasitic c=25f

* GAIN SELECTS
* gsel2 gsel1 gsel0 are 111, 011, 001, 000 for gains 1, 2, 4, 8.
vg0 g0_in 0 {gain_code <= 2 ? vdd : 0}
rg0 g0_in gsel0 1k
vg1 g1_in 0 {gain_code <= 1 ? vdd : 0}
rg1 g1_in gsel1 1k
vg2 g2_in 0 {gain_code <= 0 ? vdd : 0}
rg2 g2_in gsel2 1k

* PIXEL, COLUMN AND CHARGE AMPLIFIER
xpixel vdd 0 pd vmid rst sh plate rs_n col vbl vbt halim_pixel
xcolumn col vdd 0 vbl vbt vmid vdd 0 pd_rows halim_column
xcpd_rows pd_rows 0 cparasitic c=3.15p  ; the column's other 126 photodiodes
xamp vdd 0 col out sum vmid phi_rst phi_col gsel0 gsel1 gsel2 vbn vbp vbnc vbpc halim_cdsamp

* LOADS
* The comparator waits with strobe low, as it does until 2.8 us in a line,
* and the trim DAC sits at mid-scale.
xcadc out 0 cap_cmim w=25.82u l=25.82u
xcw_out out 0 cparasitic c=0.15p
vstrobe strobe 0 0
xcmp vdd 0 out vmid strobe decision halim_comparator
* Standard mode ties the DAC's lownoise pin to ground directly. A 0 V source
* there moves out_after by a few tenths of a microvolt, which would change the
* settle row's figures.
.if (lownoise == 1)
xdac vdd 0 sum vmid phi_rst 0 0 0 0 0 vdd dac_lownoise halim_trimdac
vlownoise dac_lownoise 0 {lownoise * vdd}
.else
xdac vdd 0 sum vmid phi_rst 0 0 0 0 0 vdd 0 halim_trimdac
.endif

* With a 1 ns maximum step the low-noise run at sf_cold and gain 8 stops at
* rs_n's fall with a time step too small on vmid, so low-noise mode takes at
* most 0.5 ns (doc/notes/settle-lownoise-timestep.md). Standard mode keeps 1 ns.
.csparam lownoise_flag = {lownoise}
.csparam t_stop = {t_row_off}
.csparam t_final = {t_row_off - 50n}
.csparam t_edge = {t_phi_col}
.control
set num_threads=1
save v(out) v(col) v(phi_col) v(vdd)
let max_step = 1n
if lownoise_flag > 0.5
  let max_step = 0.5n
end
tran 0.5n $&t_stop 0 $&max_step

* LEVELS
let col_before = 1e30
let out_before = 1e30
let col_after = 1e30
let out_after = 1e30
let edge = -1
let last = -1
meas tran col_before find v(col) at=0.84u
meas tran out_before find v(out) at=0.84u
meas tran col_after find v(col) at=$&t_final
meas tran out_after find v(out) at=$&t_final
let phi_col_fraction = v(phi_col) / v(vdd)
meas tran edge when phi_col_fraction=0.5 rise=1
let levels = vector(4)
let levels[0] = col_before
let levels[1] = out_before
let levels[2] = col_after
let levels[3] = out_after
if vecmax(abs(levels)) > 1e29
  echo "error: a level was not measured"
  quit 1
end
if edge < 0
  echo "error: phi_col edge not found"
  quit 1
end

* SETTLING
* The final value is taken 50 ns before rs_n rises.
let error = abs(v(out) - out_after)
meas tran last when error=1m cross=last from=$&t_edge
if last < 0
  echo "error: output never leaves the 1 mV band"
  quit 1
end
let settle_ns = (last - edge) * 1e9
let out_step_v = out_before - out_after
let col_step_v = col_after - col_before
print settle_ns out_step_v col_step_v out_after
.endc
.end
