HALIM model: trim DAC charge into a held summing node, at the release and in line
.param vmid = 1.8
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref 0 {vmid}
Rref vref vmid 100
Cref vmid 0 10p

* The source holds sum at vmid, as the OTA does in the amplify phase.
Vsum sum 0 {vmid}

* RESET RELEASE AND CODE
* phi_rst falls at 100 ns with code a0..a5, which changes to b0..b5 at 200 ns.
Vphi_rst rst_drive 0 pulse(0 {vdd} 0 2n 2n 98n 3u)
Rphi_rst rst_drive phi_rst 1k
Vbit0 d0 0 pwl(0 {a0*vdd} 200n {a0*vdd} 202n {b0*vdd})
Vbit1 d1 0 pwl(0 {a1*vdd} 200n {a1*vdd} 202n {b1*vdd})
Vbit2 d2 0 pwl(0 {a2*vdd} 200n {a2*vdd} 202n {b2*vdd})
Vbit3 d3 0 pwl(0 {a3*vdd} 200n {a3*vdd} 202n {b3*vdd})
Vbit4 d4 0 pwl(0 {a4*vdd} 200n {a4*vdd} 202n {b4*vdd})
Vbit5 d5 0 pwl(0 {a5*vdd} 200n {a5*vdd} 202n {b5*vdd})
Rbit0 d0 t0 1k
Rbit1 d1 t1 1k
Rbit2 d2 t2 1k
Rbit3 d3 t3 1k
Rbit4 d4 t4 1k
Rbit5 d5 t5 1k

xdac vdd 0 sum vmid phi_rst t0 t1 t2 t3 t4 t5 0 halim_trimdac

* The series node floats in the operating point, where phi_rst is low. This
* inductor gives it vmid, its reset level, and carries under 1e-21 C in 300 ns.
Lmid_dc xdac.mid vmid 1e9

.control
set num_threads=1
* Codes at the release, and code 0 changed to 63 in line.
set starts = ( 0 32 63 0 )
set ends = ( 0 32 63 63 )
let case = 1
while case <= 4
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
  tran 0.02n 300n 0 0.02n
  let charge = 1e30
  meas tran charge integ i(vsum) from=90n to=300n
  echo raw trim_charge_{$&start}_{$&end} $&charge
  let case = case + 1
end
.endc
.end
