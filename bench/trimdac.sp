* halim_trimdac charge per code into a held summing node

.param vmid=1.8
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvmid vref 0 {vmid}
rvmid vref vmid 100
cvmid vmid vss 10p

* The source stands in for the OTA, which holds sum at vmid. The step at 250 ns reads the capacitance on sum.
vsum sum 0 pwl(0 {vmid} 250n {vmid} 252n {vmid+0.01})

* PHASES AND BITS
vrst rdrive 0 pulse(0 {vdd} 0 2n 2n 98n 3u)
rrst rdrive phi_rst 1k
vt0 d0 0 dc {b0*vdd}
vt1 d1 0 dc {b1*vdd}
vt2 d2 0 dc {b2*vdd}
vt3 d3 0 dc {b3*vdd}
vt4 d4 0 dc {b4*vdd}
vt5 d5 0 dc {b5*vdd}
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k
rt4 d4 t4 1k
rt5 d5 t5 1k

xdut vdd vss sum vmid phi_rst t0 t1 t2 t3 t4 t5 0 halim_trimdac

.control
set num_threads=1
save i(vsum)

* Vectors die with their plot at each tran, so the charges are kept in variables.
set codes = ( 0 1 2 4 8 16 31 32 63 )
foreach code $codes
  let rest = $code
  let bit = 0
  while bit < 6
    let value = rest - 2*floor(rest/2)
    alterparam b$&bit = $&value
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  reset
  * The switching spikes last about a nanosecond, so the step is capped to keep the integral exact.
  tran 0.02n 320n 0 0.02n

  let q = -1
  meas tran q integ i(vsum) from=90n to=240n
  let cs = -1
  meas tran cs integ i(vsum) from=240n to=320n
  if q = -1 | cs = -1
    echo "error: integral failed for code" $code
    quit 1
  end
  set q$code = "$&q"
  set cs$code = "$&cs"
end

* FIGURES
let q0 = $q0
let q63 = $q63
let lsb = (q63 - q0)/63
let weight = vector(6)
let weight[0] = $q1 - q0
let weight[1] = $q2 - q0
let weight[2] = $q4 - q0
let weight[3] = $q8 - q0
let weight[4] = $q16 - q0
let weight[5] = $q32 - q0

* DNL of every step from the bit weights, and the midscale step as measured
let worst = abs(($q32 - $q31)/lsb - 1)
let code = 0
while code < 63
  let low = 0
  let rest = code
  while rest - 2*floor(rest/2) = 1
    let rest = floor(rest/2)
    let low = low + 1
  end
  let step = weight[low]
  let j = 0
  while j < low
    let step = step - weight[j]
    let j = j + 1
  end
  let worst = max(worst, abs(step/lsb - 1))
  let code = code + 1
end

let lsb_fc = 1e15*lsb
let q0_fc = 1e15*q0
let q63_fc = 1e15*q63
let c_sum_ff = abs(1e15*$cs0/0.01)
echo "lsb_fc = $&lsb_fc"
echo "q0_fc = $&q0_fc"
echo "q63_fc = $&q63_fc"
echo "dnl_lsb = $&worst"
echo "c_sum_ff = $&c_sum_ff"
quit 0
.endc

.end
