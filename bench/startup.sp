Bias start-up on a 1 us and a 100 us supply ramp

.include ../spice/halim_column.spice

* With the ramped supplies at 0 V every switch is off, and sum, the hold nodes
* and the parked feedback plates have no DC path. A 1 TOhm shunt on every node
* gives the operating point one. It adds picoamperes, which start a bias core
* with no start-up circuit only after far longer than this run.
.option rshunt=1e12

* CHANNEL LOAD ON THE BIAS LINES
* Each bias instance drives a whole halim_cdsamp, so vbn, vbp, vbnc and vbpc see
* the amplifier's own gates and its 2.4 pF MIMs at whatever sizes it has. The
* column source drives halim_column. vbl and vbt drive the load, bleed and
* trickle gates of a full 128-row column, two pixels and the column's other 126
* rows, as halim_channel does. The pins sit where the channel holds them at
* power-up: amplifier in reset at gain 1, column switch closed, rows deselected,
* rst high, sh low and the plate at its readout level. Pins that are high come
* from the instance's own supply through 1 kOhm, and vmid rises with the supply
* to 1.8 V so that it never sits above it.
.subckt startup_load vdd vbn vbl vbp vbnc vbpc vbt vmid
rhigh vdd high 1k
vplate plate_in 0 0.4
rplate plate_in plate 1k
rlow 0 low 1k
xamp vdd 0 col out sum vmid high high high high high vbn vbp vbnc vbpc halim_cdsamp
xcolumn col vdd 0 vbl vbt vmid high low pd_rows halim_column
xcpd_rows pd_rows 0 cparasitic c=3.15p  ; the column's other 126 photodiodes
xcout out 0 cap_cmim w=25.82u l=25.82u
xpixel0 vdd 0 pd0 vmid high low plate high col vbl vbt halim_pixel
xpixel1 vdd 0 pd1 vmid high low plate high col vbl vbt halim_pixel
xcpd0 pd0 0 cparasitic c=25f
xcpd1 pd1 0 cparasitic c=25f
.ends startup_load

* MIRROR PROBES
* A copy of the diode that sets each bias line, drain held at 1.5 V, carries the
* current that is compared: xmn1 (vbn), xmp2 (vbp), xmn5 (vbl), xmn3 (vbnc),
* xmp4 (vbpc), one 0.5/5 um unit of xmp6 (vbt), which is the pixel trickle,
* and halim_cdsamp's xmcdio (vbcol), which sets the column source. Each probe
* is compared with its twin on the reference, so its width does not matter,
* but its length should follow the diode's.
.subckt startup_probes vdd vbn vbl vbp vbnc vbpc vbt vbcol
xmn dn vbn 0 0 sg13_hv_nmos w=2u l=2u
vmn dn 0 1.5
xmp dp vbp vdd vdd sg13_hv_pmos w=8u l=2u
vmp dp 0 1.5
xml dl vbl 0 0 sg13_hv_nmos w=20u l=2u
vml dl 0 1.5
xmnc dnc vbnc 0 0 sg13_hv_nmos w=1u l=8u
vmnc dnc 0 1.5
xmpc dpc vbpc vdd vdd sg13_hv_pmos w=1u l=13u
vmpc dpc 0 1.5
xmt dt vbt vdd vdd sg13_hv_pmos w=0.5u l=5u
vmt dt 0 1.5
xmc dc vbcol vdd vdd sg13_hv_pmos w=4u l=2u
vmc dc 0 1.5
.ends startup_probes

* REFERENCE INSTANCE
* Powered from the start and kicked by a 5 uA pulse into vbn that is removed at
* 2 us, so it runs at the true operating point whether or not its own start-up works.
vdd_ref vdd_ref 0 {vdd}
vmid_ref mid_ref_in 0 1.8
rmid_ref mid_ref_in vmid_ref 100
xref vdd_ref 0 vbn_ref vbl_ref vbp_ref vbnc_ref vbpc_ref vbt_ref halim_bias
xload_ref vdd_ref vbn_ref vbl_ref vbp_ref vbnc_ref vbpc_ref vbt_ref vmid_ref startup_load
xprobe_ref vdd_ref vbn_ref vbl_ref vbp_ref vbnc_ref vbpc_ref vbt_ref xload_ref.xamp.vbcol startup_probes
ikick 0 vbn_ref pwl(0 5u 2u 5u 2.01u 0)

* FAST RAMP
* Each supply rises from 0 at 1 us through a 1 Ohm source resistance.
vfast fast_in 0 pwl(0 0 1u 0 2u {vdd})
rfast fast_in vdd_fast 1
vmid_fast mid_fast_in 0 pwl(0 0 1u 0 2u 1.8)
rmid_fast mid_fast_in vmid_fast 100
xfast vdd_fast 0 vbn_fast vbl_fast vbp_fast vbnc_fast vbpc_fast vbt_fast halim_bias
xload_fast vdd_fast vbn_fast vbl_fast vbp_fast vbnc_fast vbpc_fast vbt_fast vmid_fast startup_load
xprobe_fast vdd_fast vbn_fast vbl_fast vbp_fast vbnc_fast vbpc_fast vbt_fast xload_fast.xamp.vbcol startup_probes

* SLOW RAMP
vslow slow_in 0 pwl(0 0 1u 0 101u {vdd})
rslow slow_in vdd_slow 1
vmid_slow mid_slow_in 0 pwl(0 0 1u 0 101u 1.8)
rmid_slow mid_slow_in vmid_slow 100
xslow vdd_slow 0 vbn_slow vbl_slow vbp_slow vbnc_slow vbpc_slow vbt_slow halim_bias
xload_slow vdd_slow vbn_slow vbl_slow vbp_slow vbnc_slow vbpc_slow vbt_slow vmid_slow startup_load
xprobe_slow vdd_slow vbn_slow vbl_slow vbp_slow vbnc_slow vbpc_slow vbt_slow xload_slow.xamp.vbcol startup_probes

.control
set num_threads=1
save vdd_fast vdd_slow
foreach ramp ref fast slow
  foreach line n p l nc pc t c
    save v.xprobe_{$ramp}.vm{$line}#branch
  end
end
tran 20n 140u
let run_us = 140
let t90_fast = 1u + 0.9 * 1u
let t90_slow = 1u + 0.9 * 100u

* REFERENCE CURRENTS
let references = vector(7)
compose floors values 0.1u 0.1u 0.1u 0.1u 0.1u 10n 0.1u
let index = 0
foreach line n p l nc pc t c
  let current = abs(i(v.xprobe_ref.vm{$line}))
  let average = -1
  meas tran average avg current from=130u to=140u
  if average < floors[index]
    echo "error: reference current on line $line is missing"
    let average = 1
  end
  let references[index] = average
  let index = index + 1
end
let ref_ua = references[0] * 1e6

* TRICKLE RANGE
* The vbt probe is one pixel trickle. Below 50 nA it cannot lift the follower's
* source after the rewrite's plate step before the reselect, and above 150 nA
* the 128 trickles take too much of the supply and of the column source's room.
* A reference outside that range is replaced by 1 A, so vbt never counts as settled.
let trickle_ref_na = references[5] * 1e9
if trickle_ref_na < 50 | trickle_ref_na > 150
  echo "vbt reference trickle at $&trickle_ref_na nA lies outside 50 to 150 nA"
  let references[5] = 1
end

* SETTLING AGAINST THE REFERENCE
* For each ramp and line the last time point outside the 2% band is taken, to
* within one 20 ns step. A line still outside the band at the end of the run is
* given the run length. No meas is used here, because a bias that never starts
* must still give a figure.
let settle_fast = vector(7)
let settle_slow = vector(7)
foreach ramp fast slow
  let index = 0
  foreach line n p l nc pc t c
    let error = abs(abs(i(v.xprobe_{$ramp}.vm{$line})) - references[index]) / references[index]
    let outside = error gt 0.02
    let settle = (vecmax(time * outside) - t90_{$ramp}) * 1e6
    if outside[length(outside) - 1] gt 0
      let settle = run_us
    end
    if settle < 0
      let settle = 0
    end
    let settle_{$ramp}[index] = settle
    let index = index + 1
  end
end

* FIGURES
let settle_fast_us = vecmax(settle_fast)
let settle_slow_us = vecmax(settle_slow)
let settle_us = max(settle_fast_us, settle_slow_us)
let settle_lines = max(settle_fast, settle_slow)
let settle_vbn_us = settle_lines[0]
let settle_vbp_us = settle_lines[1]
let settle_vbl_us = settle_lines[2]
let settle_vbnc_us = settle_lines[3]
let settle_vbpc_us = settle_lines[4]
let settle_vbt_us = settle_lines[5]
let settle_vbcol_us = settle_lines[6]
print ref_ua trickle_ref_na
print settle_vbn_us settle_vbp_us settle_vbl_us settle_vbnc_us settle_vbpc_us settle_vbt_us settle_vbcol_us
print settle_fast_us settle_slow_us settle_us
.endc
.end
