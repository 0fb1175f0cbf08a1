Trim DAC code change after the release against the same change at the release, gain 1

.include lib/latch_shunt.spice

* Neighbours of the charge amplifier. Where a configuration lists them as cells,
* signoff drops these copies and uses its own.
.include ../spice/halim_bias.spice
.include ../spice/halim_comparator.spice
.include ../spice/halim_trimdac.spice

* The trim DAC's series node must not drift between reads.
.option rshunt=1e13

* Steps of a single LSB are read to a few uV.
.option reltol=1e-6 vntol=1e-8

* phi_rst falls at 0.6 us with the code a0..a5 set. At 1.6 us the code changes
* to b0..b5, and out is read at 2.6 us.
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vmid_src vmid_in 0 1.8
rmid vmid_in vmid 100

* BIAS
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias

* COLUMN
* A selected pixel holds the column at its dark level through the PMOS
* follower's output resistance.
vcol col_in 0 2.4
rcol col_in col 2k
xccol col 0 cparasitic c=1p

* PHASES
* phi_rst and phi_col are high at the operating point, because sum has no DC
* path otherwise. The column switch stays closed.
vphi_rst rst_in 0 pwl(0 {vdd} 0.6u {vdd} 0.602u 0)
rphi_rst rst_in phi_rst 1k
vphi_col col_ph_in 0 {vdd}
rphi_col col_ph_in phi_col 1k

* GAIN 1
vgsel gsel_in 0 {vdd}
rg0 gsel_in gsel0 1k
rg1 gsel_in gsel1 1k
rg2 gsel_in gsel2 1k

* TRIM CODE
vt0 d0 0 pwl(0 {a0*vdd} 1.6u {a0*vdd} 1.602u {b0*vdd})
vt1 d1 0 pwl(0 {a1*vdd} 1.6u {a1*vdd} 1.602u {b1*vdd})
vt2 d2 0 pwl(0 {a2*vdd} 1.6u {a2*vdd} 1.602u {b2*vdd})
vt3 d3 0 pwl(0 {a3*vdd} 1.6u {a3*vdd} 1.602u {b3*vdd})
vt4 d4 0 pwl(0 {a4*vdd} 1.6u {a4*vdd} 1.602u {b4*vdd})
vt5 d5 0 pwl(0 {a5*vdd} 1.6u {a5*vdd} 1.602u {b5*vdd})
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k
rt4 d4 t4 1k
rt5 d5 t5 1k

* AMPLIFIER, DAC AND LOADS
xamp vdd 0 col out sum vmid phi_rst phi_col gsel0 gsel1 gsel2 vbn vbp vbnc vbpc halim_cdsamp
xdac vdd 0 sum vmid phi_rst t0 t1 t2 t3 t4 t5 0 halim_trimdac
xcadc out 0 cap_cmim w=25.82u l=25.82u
xcw_out out 0 cparasitic c=0.15p
vstrobe strobe 0 0
xcmp vdd 0 out vmid strobe decision halim_comparator

.control
set num_threads=1
save v(out)

* Codes at the release, then the in-line changes as pairs of start and end code.
set starts = ( 0 1 16 32 48 63 32 32 0 0 )
set ends = ( 0 1 16 32 48 63 16 48 1 32 )
let case = 1
while case <= 10
  let start = $starts[$&case]
  let end = $ends[$&case]
  let bit = 0
  let rest_a = start
  let rest_b = end
  while bit < 6
    let value_a = rest_a - 2*floor(rest_a/2)
    let value_b = rest_b - 2*floor(rest_b/2)
    alterparam a$&bit = $&value_a
    alterparam b$&bit = $&value_b
    let rest_a = floor(rest_a/2)
    let rest_b = floor(rest_b/2)
    let bit = bit + 1
  end
  reset
  tran 1n 2.65u 0 5n

  * A failed meas keeps the value it had, so each sample starts at a sentinel
  * that the post script refuses. echo prints six digits, so the levels are
  * printed in uV from 1.8 V.
  let out_level = 1e30
  meas tran out_level find v(out) at=2.6u
  let out_before = 1e30
  meas tran out_before find v(out) at=1.59u
  if out_level < 1e29 & out_before < 1e29
    let out_level = (out_level - 1.8)*1e6
    let out_before = (out_before - 1.8)*1e6
  end
  echo raw out_{$&start}_{$&end} $&out_level
  echo raw before_{$&start}_{$&end} $&out_before
  let case = case + 1
end
quit 0
.endc

.end
