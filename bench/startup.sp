Bias start-up on a 1 us and a 100 us supply ramp

* REFERENCE INSTANCE
* Powered from the start and kicked by a 5 uA pulse into vbn that is removed at
* 2 us, so it runs at the true operating point whether or not its own start-up works.
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 vbn_ref vbp_ref vbnc_ref vbpc_ref halim_bias
ikick 0 vbn_ref pwl(0 5u 2u 5u 2.01u 0)
xmref_n dref_n vbn_ref 0 0 sg13_hv_nmos w=2u l=2u
vmref_n dref_n 0 1.5
xmref_p dref_p vbp_ref vdd_ref vdd_ref sg13_hv_pmos w=8u l=2u
vmref_p dref_p 0 1.5

* FAST RAMP
* Each supply rises from 0 at 1 us through a 1 Ohm source resistance.
vfast fast_in 0 pwl(0 0 1u 0 2u {vdd})
rfast fast_in vdd_fast 1
xfast vdd_fast 0 vbn_fast vbp_fast vbnc_fast vbpc_fast halim_bias
xmfast_n dfast_n vbn_fast 0 0 sg13_hv_nmos w=2u l=2u
vmfast_n dfast_n 0 1.5
xmfast_p dfast_p vbp_fast vdd_fast vdd_fast sg13_hv_pmos w=8u l=2u
vmfast_p dfast_p 0 1.5

* SLOW RAMP
vslow slow_in 0 pwl(0 0 1u 0 101u {vdd})
rslow slow_in vdd_slow 1
xslow vdd_slow 0 vbn_slow vbp_slow vbnc_slow vbpc_slow halim_bias
xmslow_n dslow_n vbn_slow 0 0 sg13_hv_nmos w=2u l=2u
vmslow_n dslow_n 0 1.5
xmslow_p dslow_p vbp_slow vdd_slow vdd_slow sg13_hv_pmos w=8u l=2u
vmslow_p dslow_p 0 1.5

* BIAS LINE LOADS
* Gate capacitance of the charge amplifier's mirrors. The PMOS gates load vbp
* against their own sources, so that load returns to the ramped supply.
xcl_ref_n vbn_ref 0 cparasitic c=0.4p
xcl_ref_p vbp_ref vdd_ref cparasitic c=0.6p
xcl_fast_n vbn_fast 0 cparasitic c=0.4p
xcl_fast_p vbp_fast vdd_fast cparasitic c=0.6p
xcl_slow_n vbn_slow 0 cparasitic c=0.4p
xcl_slow_p vbp_slow vdd_slow cparasitic c=0.6p

.control
set num_threads=1
tran 20n 140u
let run_us = 140

* REFERENCE CURRENTS
let in_ref = -i(vmref_n)
let ip_ref = i(vmref_p)
let ref_n = -1
let ref_p = -1
meas tran ref_n avg in_ref from=130u to=140u
meas tran ref_p avg ip_ref from=130u to=140u
if ref_n < 1u
  echo "error: reference instance is not running"
  let ref_n = 1
end
if ref_p < 1u
  echo "error: reference instance is not running"
  let ref_p = 1
end
let ref_ua = ref_n * 1e6

* ERROR AGAINST THE REFERENCE
* Worst of the NMOS and PMOS mirror errors, one per ramp.
let err_fast = max(abs(-i(vmfast_n) - ref_n) / ref_n, abs(i(vmfast_p) - ref_p) / ref_p)
let err_slow = max(abs(-i(vmslow_n) - ref_n) / ref_n, abs(i(vmslow_p) - ref_p) / ref_p)

* SETTLING
* The last crossing of the 2% band is taken. A bias still outside the band at the
* end of the run, or never inside it, is given the run length.
let t90_fast = 1u + 0.9 * 1u
let t90_slow = 1u + 0.9 * 100u
let last_fast = -1
let last_slow = -1
meas tran last_fast when err_fast=0.02 cross=last
meas tran last_slow when err_slow=0.02 cross=last
let end_fast = err_fast[length(err_fast) - 1]
let end_slow = err_slow[length(err_slow) - 1]

let settle_fast_us = (last_fast - t90_fast) * 1e6
if last_fast < 0
  let settle_fast_us = run_us
end
if end_fast > 0.02
  let settle_fast_us = run_us
end
if settle_fast_us < 0
  let settle_fast_us = 0
end

let settle_slow_us = (last_slow - t90_slow) * 1e6
if last_slow < 0
  let settle_slow_us = run_us
end
if end_slow > 0.02
  let settle_slow_us = run_us
end
if settle_slow_us < 0
  let settle_slow_us = 0
end

let settle_us = max(settle_fast_us, settle_slow_us)
print ref_ua settle_fast_us settle_slow_us settle_us
.endc
.end
