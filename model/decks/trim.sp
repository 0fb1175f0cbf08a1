HALIM model: trim DAC charge per code into a held summing node
.param vmid = 1.8
.param code = 0

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref 0 {vmid}
Rref vref vmid 100
Cref vmid 0 10p

* The source holds sum at vmid, as the OTA does in the amplify phase.
Vsum sum 0 {vmid}

* RESET RELEASE AND CODE
Vphi_rst rst_drive 0 pulse(0 {vdd} 0 2n 2n 98n 3u)
Rphi_rst rst_drive phi_rst 1k
Vbits bits_drive 0 {code * vdd / 63}
Rbit0 bits_drive t0 1k
Rbit1 bits_drive t1 1k
Rbit2 bits_drive t2 1k
Rbit3 bits_drive t3 1k
Rbit4 bits_drive t4 1k
Rbit5 bits_drive t5 1k

xdac vdd 0 sum vmid phi_rst t0 t1 t2 t3 t4 t5 halim_trimdac

.control
set num_threads=1
foreach code 0 63
  alterparam code = $code
  reset
  tran 0.02n 240n 0 0.02n
  let charge = 1e30
  meas tran charge integ i(vsum) from=90n to=240n
  echo "raw trim_charge_$code $&charge"
end
.endc
.end
