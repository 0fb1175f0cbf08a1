HALIM model: input, feedback and summing-node capacitance of the charge amplifier
.param vmid = 1.8
.param vcol = 2.2
.param freq = 1meg
.param balanced = 1.8
.csparam vdd_value = {vdd}
.csparam freq_value = {freq}

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}

* AMPLIFY PHASE AT GAIN 1
* The summing node, the column and the output are all driven, so each source's
* current reads the capacitance between its node and the summing node. Both
* sit at the level where the OTA balances in closed loop; at vmid itself its
* offset would drive the output stage into the source and change the
* couplings through the OTA.
Vphi_rst phi_rst 0 0
Vphi_col phi_col 0 {vdd}
Vgain0 gsel0 0 {vdd}
Vgain1 gsel1 0 {vdd}
Vgain2 gsel2 0 {vdd}
Vsum sum 0 {balanced} ac 0
Vcol col 0 {vcol} ac 0
Vout out 0 {balanced} ac 0

* CHARGE AMPLIFIER AND TRIM DAC
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias
xamp vdd 0 col out sum vmid phi_rst phi_col gsel0 gsel1 gsel2 vbn vbp vbnc vbpc halim_cdsamp
xdac vdd 0 sum vmid phi_rst 0 0 0 0 0 vdd 0 halim_trimdac

.control
set num_threads=1
let omega = 2 * pi * $&freq_value

* INPUT, FEEDBACK AND TOTAL AT EACH GAIN
* Cin is read at every setting, because the column wiring couples to the top
* plates of the feedback units that a setting connects to sum.
foreach gain 1 2 4 8
  if $gain = 2
    alter vgain2 dc = 0
  end
  if $gain = 4
    alter vgain1 dc = 0
  end
  if $gain = 8
    alter vgain0 dc = 0
  end
  op
  alter vcol acmag = 1
  ac lin 1 $&freq_value $&freq_value
  let input = abs(imag(i(vsum))) / omega
  echo "raw input_capacitance_$gain $&input"
  alter vcol acmag = 0
  alter vout acmag = 1
  ac lin 1 $&freq_value $&freq_value
  let feedback = abs(imag(i(vsum))) / omega
  echo "raw feedback_capacitance_$gain $&feedback"
  alter vout acmag = 0
  alter vsum acmag = 1
  ac lin 1 $&freq_value $&freq_value
  let total = abs(imag(i(vsum))) / omega
  echo "raw sum_capacitance_$gain $&total"
  alter vsum acmag = 0
end
.endc
.end
