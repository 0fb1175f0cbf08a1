Comparator preamp settling at each strobe of a one-line trim search, gain 1

.include lib/latch_shunt.spice

* Neighbours of the charge amplifier. Where a configuration lists them as cells,
* signoff drops these copies and uses its own.
.include ../spice/halim_bias.spice
.include ../spice/halim_comparator.spice
.include ../spice/halim_trimdac.spice

* The trim DAC's series node must not drift between reads.
.option rshunt=1e13

* Errors of a small fraction of an LSB are read at the preamp's outputs.
.option reltol=1e-5 vntol=1e-8

* TIMING
* phi_rst falls at release with code c1. The code then changes every hold to
* c2..c6 instead of every strobe spacing. Each code is strobed as in the line,
* spacing - 65 ns after it reached the DAC, and read for its final value 10 ns
* before the strobe that ends its hold. The release has no strobe before it, so
* the first strobe follows it by 0.6 us, as the first strobe follows phi_col in
* the line.
.param release=0.6u hold=2u spacing=0.4u first_delay=0.6u
.param c1=32 c2=48 c3=40 c4=44 c5=42 c6=43
.param first={release+first_delay}
.param change2={release+hold} change3={release+2*hold} change4={release+3*hold}
.param change5={release+4*hold} change6={release+5*hold}
.param after={spacing-65n}
.csparam release={release}
.csparam hold={hold}
.csparam spacing={spacing}
.csparam first_delay={first_delay}
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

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
vphi_rst rst_in 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
rphi_rst rst_in phi_rst 1k
vphi_col col_ph_in 0 {vdd}
rphi_col col_ph_in phi_col 1k

* STROBES
* A strobe also falls 15 ns before each code change, as the deciding strobe does
* in the line, so that each code starts from the latch's kick.
vstrobe strobe_in 0 pwl(0 0
+ {first} 0 {first+2n} {vdd} {first+50n} {vdd} {first+52n} 0
+ {change2-65n} 0 {change2-63n} {vdd} {change2-15n} {vdd} {change2-13n} 0
+ {change2+after} 0 {change2+after+2n} {vdd} {change2+after+50n} {vdd} {change2+after+52n} 0
+ {change3-65n} 0 {change3-63n} {vdd} {change3-15n} {vdd} {change3-13n} 0
+ {change3+after} 0 {change3+after+2n} {vdd} {change3+after+50n} {vdd} {change3+after+52n} 0
+ {change4-65n} 0 {change4-63n} {vdd} {change4-15n} {vdd} {change4-13n} 0
+ {change4+after} 0 {change4+after+2n} {vdd} {change4+after+50n} {vdd} {change4+after+52n} 0
+ {change5-65n} 0 {change5-63n} {vdd} {change5-15n} {vdd} {change5-13n} 0
+ {change5+after} 0 {change5+after+2n} {vdd} {change5+after+50n} {vdd} {change5+after+52n} 0
+ {change6-65n} 0 {change6-63n} {vdd} {change6-15n} {vdd} {change6-13n} 0
+ {change6+after} 0 {change6+after+2n} {vdd} {change6+after+50n} {vdd} {change6+after+52n} 0)
rstrobe strobe_in strobe 1k

* GAIN 1
vgsel gsel_in 0 {vdd}
rg0 gsel_in gsel0 1k
rg1 gsel_in gsel1 1k
rg2 gsel_in gsel2 1k

* TRIM CODE
vt0 d0 0 pwl(0 {vdd*bit(c1,1)} {change2} {vdd*bit(c1,1)} {change2+2n} {vdd*bit(c2,1)}
+ {change3} {vdd*bit(c2,1)} {change3+2n} {vdd*bit(c3,1)} {change4} {vdd*bit(c3,1)} {change4+2n} {vdd*bit(c4,1)}
+ {change5} {vdd*bit(c4,1)} {change5+2n} {vdd*bit(c5,1)} {change6} {vdd*bit(c5,1)} {change6+2n} {vdd*bit(c6,1)})
vt1 d1 0 pwl(0 {vdd*bit(c1,2)} {change2} {vdd*bit(c1,2)} {change2+2n} {vdd*bit(c2,2)}
+ {change3} {vdd*bit(c2,2)} {change3+2n} {vdd*bit(c3,2)} {change4} {vdd*bit(c3,2)} {change4+2n} {vdd*bit(c4,2)}
+ {change5} {vdd*bit(c4,2)} {change5+2n} {vdd*bit(c5,2)} {change6} {vdd*bit(c5,2)} {change6+2n} {vdd*bit(c6,2)})
vt2 d2 0 pwl(0 {vdd*bit(c1,4)} {change2} {vdd*bit(c1,4)} {change2+2n} {vdd*bit(c2,4)}
+ {change3} {vdd*bit(c2,4)} {change3+2n} {vdd*bit(c3,4)} {change4} {vdd*bit(c3,4)} {change4+2n} {vdd*bit(c4,4)}
+ {change5} {vdd*bit(c4,4)} {change5+2n} {vdd*bit(c5,4)} {change6} {vdd*bit(c5,4)} {change6+2n} {vdd*bit(c6,4)})
vt3 d3 0 pwl(0 {vdd*bit(c1,8)} {change2} {vdd*bit(c1,8)} {change2+2n} {vdd*bit(c2,8)}
+ {change3} {vdd*bit(c2,8)} {change3+2n} {vdd*bit(c3,8)} {change4} {vdd*bit(c3,8)} {change4+2n} {vdd*bit(c4,8)}
+ {change5} {vdd*bit(c4,8)} {change5+2n} {vdd*bit(c5,8)} {change6} {vdd*bit(c5,8)} {change6+2n} {vdd*bit(c6,8)})
vt4 d4 0 pwl(0 {vdd*bit(c1,16)} {change2} {vdd*bit(c1,16)} {change2+2n} {vdd*bit(c2,16)}
+ {change3} {vdd*bit(c2,16)} {change3+2n} {vdd*bit(c3,16)} {change4} {vdd*bit(c3,16)} {change4+2n} {vdd*bit(c4,16)}
+ {change5} {vdd*bit(c4,16)} {change5+2n} {vdd*bit(c5,16)} {change6} {vdd*bit(c5,16)} {change6+2n} {vdd*bit(c6,16)})
vt5 d5 0 pwl(0 {vdd*bit(c1,32)} {change2} {vdd*bit(c1,32)} {change2+2n} {vdd*bit(c2,32)}
+ {change3} {vdd*bit(c2,32)} {change3+2n} {vdd*bit(c3,32)} {change4} {vdd*bit(c3,32)} {change4+2n} {vdd*bit(c4,32)}
+ {change5} {vdd*bit(c4,32)} {change5+2n} {vdd*bit(c5,32)} {change6} {vdd*bit(c5,32)} {change6+2n} {vdd*bit(c6,32)})
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k
rt4 d4 t4 1k
rt5 d5 t5 1k

* AMPLIFIER, DAC, COMPARATOR AND LOADS
xamp vdd 0 col out sum vmid phi_rst phi_col gsel0 gsel1 gsel2 vbn vbp vbnc vbpc halim_cdsamp
xdac vdd 0 sum vmid phi_rst t0 t1 t2 t3 t4 t5 0 halim_trimdac
xcadc out 0 cap_cmim w=25.82u l=25.82u
xcw_out out 0 cparasitic c=0.15p
xcmp vdd 0 out vmid strobe decision halim_comparator

.control
set num_threads=1
save v(out) v(vmid) v(xcmp.op) v(xcmp.on)

* Two searches from the release code, with the largest steps up and down.
set codes = ( 32 48 40 44 42 43 32 16 24 20 22 21 )
echo raw runs 2
echo raw decisions 6
let run = 1
while run <= 2
  let decision = 1
  while decision <= 6
    let index = 6*(run - 1) + decision
    alterparam c$&decision = $codes[$&index]
    let decision = decision + 1
  end
  reset
  let stop = release + 6*hold
  tran 1n $&stop 0 5n

  let preamp = v(xcmp.op) - v(xcmp.on)
  let offset = v(out) - v(vmid)
  let decision = 1
  while decision <= 6
    let index = 6*(run - 1) + decision
    let change = release + hold*(decision - 1)
    if decision = 1
      let strobe_time = release + first_delay
    else
      let strobe_time = change + spacing - 65e-9
    end
    let final_time = change + hold - 75e-9

    * A failed meas keeps the value it had, so each sample starts at a sentinel
    * that the post script refuses. echo prints six digits, so the levels are
    * printed in uV.
    let at_strobe = 1e30
    let final = 1e30
    let out_final = 1e30
    meas tran at_strobe find preamp at=$&strobe_time
    meas tran final find preamp at=$&final_time
    meas tran out_final find offset at=$&final_time
    if at_strobe < 1e29 & final < 1e29 & out_final < 1e29
      let at_strobe = at_strobe*1e6
      let final = final*1e6
      let out_final = out_final*1e6
    end
    echo raw code_{$&run}_{$&decision} $codes[$&index]
    echo raw strobe_{$&run}_{$&decision} $&at_strobe
    echo raw final_{$&run}_{$&decision} $&final
    echo raw out_{$&run}_{$&decision} $&out_final
    let decision = decision + 1
  end
  let run = run + 1
end
quit 0
.endc

.end
