HALIM pixel hold droop, hold error and levels

.include ../spice/halim_bias.spice
.include ../spice/halim_column.spice
.include lib/photodiode.spice

* The hold and PMOS follower source nodes move on femtoampere currents, so the
* default 1 pS gmin and 1 pA abstol would swamp the leakage being measured.
.option gmin=1e-18 abstol=1e-15

.param iph_mid=1.28n iph_full=2.65n stop=12u
.param hold=1m                   ; hold window from 20 us
.param hold_rs=0                 ; series resistance of each hold capacitor (Ohm), 0 keeps the kit's
.param hold_capacitor=-1         ; its instance number in an extracted pixel, -1 for the schematic
.csparam hold_time={hold}
.csparam hold_rs_value={hold_rs}
.csparam hold_capacitor_value={hold_capacitor}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vmid vmid_source 0 1.8
Rmid vmid_source vrst 1k

* BIAS
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias

* CLOCKS
Vrst rst_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 16u 0 16.002u {vdd})
Vsh sh_source 0 pwl(0 0 0.5u 0 0.502u {vdd} 2.5u {vdd} 2.502u 0 12u 0 12.002u {vdd} 15u {vdd} 15.002u 0)
Vboost boost_source 0 pwl(0 0 2.6u 0 2.602u 0.4 11.8u 0.4 11.802u 0 15.5u 0 15.502u 0.4)
Rboost boost_source plate_boost 1k
Vflat flat_source 0 0
Rflat flat_source plate_flat 1k

* The reference pixel repeats the full-scale pixel up to the global sample, then
* keeps sh high for 28 us with rst low, so its hold node gives the settled level
* for the same photodiode voltage.
Vrstref rstref_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 41u 0 41.002u {vdd})
Vshref shref_source 0 pwl(0 0 0.5u 0 0.502u {vdd} 2.5u {vdd} 2.502u 0 12u 0 12.002u {vdd} 40u {vdd} 40.002u 0)
Vplateref plateref_source 0 pwl(0 0 2.6u 0 2.602u 0.4 11.8u 0.4 11.802u 0)
Rplateref plateref_source plate_reference 1k

* Each pixel has its own source resistance on rst and sh, so that the reference
* pixel sees exactly the same edges as the full-scale pixel.
Rrst_dark rst_source rst_dark 1k
Rsh_dark sh_source sh_dark 1k
Rrst_mid rst_source rst_mid 1k
Rsh_mid sh_source sh_mid 1k
Rrst_full rst_source rst_full 1k
Rsh_full sh_source sh_full 1k
Rrst_flat_dark rst_source rst_flat_dark 1k
Rsh_flat_dark sh_source sh_flat_dark 1k
Rrst_flat_mid rst_source rst_flat_mid 1k
Rsh_flat_mid sh_source sh_flat_mid 1k
Rrst_flat_full rst_source rst_flat_full 1k
Rsh_flat_full sh_source sh_flat_full 1k
Rrst_reference rstref_source rst_reference 1k
Rsh_reference shref_source sh_reference 1k

* ROW SELECTS
* Every row is read once after the first reset sample, as in the previous
* frame, so that each PMOS follower source starts the hold from a read level.
Vrsdark rsdark_source 0 pwl(0 {vdd} 2.7u {vdd} 2.702u 0 4.2u 0 4.202u {vdd}
+ {hold + 22u} {vdd} {hold + 22.002u} 0 {hold + 25u} 0 {hold + 25.002u} {vdd})
Rrsdark rsdark_source rs_dark_n 1k
Vrsfull rsfull_source 0 pwl(0 {vdd} 4.3u {vdd} 4.302u 0 5.8u 0 5.802u {vdd}
+ {hold + 26u} {vdd} {hold + 26.002u} 0 {hold + 29u} 0 {hold + 29.002u} {vdd})
Rrsfull rsfull_source rs_full_n 1k
Vrsref rsref_source 0 pwl(0 {vdd} 4.3u {vdd} 4.302u 0 5.8u 0 5.802u {vdd})
Rrsref rsref_source rs_reference_n 1k
Vrsother rsother_source 0 pwl(0 {vdd} 2.7u {vdd} 2.702u 0 5.8u 0 5.802u {vdd})
Rrsother rsother_source rs_other_n 1k

* COLUMNS WITH THEIR 40 uA SOURCES
Xcolumn col vdd 0 vbl vbt vrst rst_rows sh_rows pd_rows halim_column
xpd_rows pd_rows 0 halim_photodiode cj=3.15p  ; the column's other 126 photodiodes, dark
Rrst_rows rst_source rst_rows 1k
Rsh_rows sh_source sh_rows 1k
XMsource col vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4
XMsource_mid col_mid vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4
XMsource_flat_dark col_flat_dark vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4
XMsource_flat_mid col_flat_mid vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4
XMsource_flat_full col_flat_full vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4
XMsource_reference col_reference vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4

* BOOSTED PIXELS
Xdiode_dark pd_dark 0 halim_photodiode iph=0 stop={stop}
Xdark vdd 0 pd_dark vrst rst_dark sh_dark plate_boost rs_dark_n col vbl vbt halim_pixel
Xdiode_mid pd_mid 0 halim_photodiode iph={iph_mid} stop={stop}
Xmid vdd 0 pd_mid vrst rst_mid sh_mid plate_boost rs_other_n col_mid vbl vbt halim_pixel
Xdiode_full pd_full 0 halim_photodiode iph={iph_full} stop={stop}
Xfull vdd 0 pd_full vrst rst_full sh_full plate_boost rs_full_n col vbl vbt halim_pixel

* PIXELS WITHOUT BOOST
Xdiode_flat_dark pd_flat_dark 0 halim_photodiode iph=0 stop={stop}
Xflat_dark vdd 0 pd_flat_dark vrst rst_flat_dark sh_flat_dark plate_flat rs_other_n col_flat_dark vbl vbt halim_pixel
Xdiode_flat_mid pd_flat_mid 0 halim_photodiode iph={iph_mid} stop={stop}
Xflat_mid vdd 0 pd_flat_mid vrst rst_flat_mid sh_flat_mid plate_flat rs_other_n col_flat_mid vbl vbt halim_pixel
Xdiode_flat_full pd_flat_full 0 halim_photodiode iph={iph_full} stop={stop}
Xflat_full vdd 0 pd_flat_full vrst rst_flat_full sh_flat_full plate_flat rs_other_n col_flat_full vbl vbt halim_pixel

* REFERENCE PIXEL
Xdiode_reference pd_reference 0 halim_photodiode iph={iph_full} stop={stop}
Xreference vdd 0 pd_reference vrst rst_reference sh_reference plate_reference rs_reference_n col_reference vbl vbt halim_pixel

.control
set num_threads=1
save v(vrst) v(pd_full) v(pd_mid) v(pd_reference) v(col) v(xdark.hold) v(xmid.hold) v(xfull.hold)
+ v(xflat_dark.hold) v(xflat_mid.hold) v(xflat_full.hold) v(xreference.hold)
+ v(xdark.follow) v(xfull.follow) v(xdark.pfollow) v(xfull.pfollow)

* HOLD CAPACITOR SERIES RESISTANCE
* The kit's MIM model puts 55 mOhm in series with the capacitor. Its 18 S on a
* hold node above 1 V resolves the node's current only to about 4 fA, which the
* hold integrates into a false droop of a few uV per ms whatever the tolerances
* and step limit. hold_rs raises that resistance, and 10 Ohm adds 10 ps to a
* 1 pF node. The capacitor is the schematic's xchold or, in an extracted pixel,
* the cap_cmim instance numbered hold_capacitor. A variable name runs on through
* dots, so the resistor's own name comes from a variable.
if hold_rs_value > 0
  set mim = xchold
  if hold_capacitor_value >= 0
    set mim = x$&hold_capacitor_value
  end
  set resistor = .r1
  alter r.xdark.$mim$resistor resistance = $&hold_rs_value
  alter r.xmid.$mim$resistor resistance = $&hold_rs_value
  alter r.xfull.$mim$resistor resistance = $&hold_rs_value
  alter r.xflat_dark.$mim$resistor resistance = $&hold_rs_value
  alter r.xflat_mid.$mim$resistor resistance = $&hold_rs_value
  alter r.xflat_full.$mim$resistor resistance = $&hold_rs_value
  alter r.xreference.$mim$resistor resistance = $&hold_rs_value
end

* With hold_rs at 10 Ohm, a 0.25 or 0.1 us step limit or vntol=1e-8 moved no
* droop by more than 0.05 uV at ss_cold and ff_hot. reltol=1e-5 moved only the
* unboosted full-scale pixel at ff_hot, by 1.2 uV, through a sampled level 1.8 mV
* lower.
let hold_end_time = 20e-6 + hold_time
let read_dark_time = hold_end_time + 5e-6
let read_full_time = hold_end_time + 9e-6
let stop_time = hold_end_time + 10e-6
tran 10n $&stop_time 0 0.5u

* SENTINELS
let start_dark = 1e30
let start_mid = 1e30
let start_full = 1e30
let start_flat_dark = 1e30
let start_flat_mid = 1e30
let start_flat_full = 1e30
let follow_dark = 1e30
let follow_full = 1e30
let sampled_full = 1e30
let settled_full = 1e30
let swing_mid = 1e30
let swing_full = 1e30
let pd_after_reset = 1e30
let vrst_level = 1e30
let col_dark = 1e30
let col_full = 1e30
let pfollow_dark = 1e30
let gate_dark = 1e30
let shift_dark_start = 1e30
let shift_dark_end = 1e30
let shift_mid_start = 1e30
let shift_mid_end = 1e30
let shift_full_start = 1e30
let shift_full_end = 1e30
let shift_flat_dark_start = 1e30
let shift_flat_dark_end = 1e30
let shift_flat_mid_start = 1e30
let shift_flat_mid_end = 1e30
let shift_flat_full_start = 1e30
let shift_flat_full_end = 1e30

* HOLD WINDOW
meas tran start_dark find v(xdark.hold) at=20u
meas tran start_mid find v(xmid.hold) at=20u
meas tran start_full find v(xfull.hold) at=20u
meas tran start_flat_dark find v(xflat_dark.hold) at=20u
meas tran start_flat_mid find v(xflat_mid.hold) at=20u
meas tran start_flat_full find v(xflat_full.hold) at=20u

* meas rounds its result to seven digits, which is 1 uV on a hold node above
* 1 V, so the droop is measured on each node's change from its start level.
let shift_dark = v(xdark.hold) - start_dark
let shift_mid = v(xmid.hold) - start_mid
let shift_full = v(xfull.hold) - start_full
let shift_flat_dark = v(xflat_dark.hold) - start_flat_dark
let shift_flat_mid = v(xflat_mid.hold) - start_flat_mid
let shift_flat_full = v(xflat_full.hold) - start_flat_full

meas tran shift_dark_start find shift_dark at=20u
meas tran shift_dark_end find shift_dark at=$&hold_end_time
meas tran shift_mid_start find shift_mid at=20u
meas tran shift_mid_end find shift_mid at=$&hold_end_time
meas tran shift_full_start find shift_full at=20u
meas tran shift_full_end find shift_full at=$&hold_end_time
meas tran shift_flat_dark_start find shift_flat_dark at=20u
meas tran shift_flat_dark_end find shift_flat_dark at=$&hold_end_time
meas tran shift_flat_mid_start find shift_flat_mid at=20u
meas tran shift_flat_mid_end find shift_flat_mid at=$&hold_end_time
meas tran shift_flat_full_start find shift_flat_full at=20u
meas tran shift_flat_full_end find shift_flat_full at=$&hold_end_time

* SAMPLE
meas tran follow_dark find v(xdark.follow) at=15u
meas tran follow_full find v(xfull.follow) at=15u
meas tran sampled_full find v(xfull.hold) at=15u
meas tran settled_full find v(xreference.hold) at=40u
meas tran swing_mid find v(pd_mid) at=12u
meas tran swing_full find v(pd_full) at=12u

* RESET FROM FULL SCALE
meas tran pd_after_reset find v(pd_full) at=17u
meas tran vrst_level find v(vrst) at=17u

* READOUT
meas tran col_dark find v(col) at=$&read_dark_time
meas tran pfollow_dark find v(xdark.pfollow) at=$&read_dark_time
meas tran gate_dark find v(xdark.hold) at=$&read_dark_time
meas tran col_full find v(col) at=$&read_full_time

let values = vector(30)
let values[0] = start_dark
let values[1] = start_mid
let values[2] = start_full
let values[3] = start_flat_dark
let values[4] = start_flat_mid
let values[5] = start_flat_full
let values[6] = follow_dark
let values[7] = follow_full
let values[8] = sampled_full
let values[9] = settled_full
let values[10] = swing_mid
let values[11] = swing_full
let values[12] = pd_after_reset
let values[13] = vrst_level
let values[14] = col_dark
let values[15] = col_full
let values[16] = pfollow_dark
let values[17] = gate_dark
let values[18] = shift_dark_start
let values[19] = shift_dark_end
let values[20] = shift_mid_start
let values[21] = shift_mid_end
let values[22] = shift_full_start
let values[23] = shift_full_end
let values[24] = shift_flat_dark_start
let values[25] = shift_flat_dark_end
let values[26] = shift_flat_mid_start
let values[27] = shift_flat_mid_end
let values[28] = shift_flat_full_start
let values[29] = shift_flat_full_end
if vecmax(abs(values)) > 1e29
  echo "error: a measurement failed"
  quit 1
end

* A pixel load that never turns on leaves every hold node near the reset level
* and still meets the droop row, so the sampled swing is checked first.
if start_dark - start_full < 0.5
  echo "error: the full-scale hold level is within 0.5 V of the dark level"
  quit 1
end

* FIGURES
let changes = vector(3)
let changes[0] = shift_dark_end - shift_dark_start
let changes[1] = shift_mid_end - shift_mid_start
let changes[2] = shift_full_end - shift_full_start
let droop_uv = 1e6*vecmax(abs(changes))
let changes[0] = shift_flat_dark_end - shift_flat_dark_start
let changes[1] = shift_flat_mid_end - shift_flat_mid_start
let changes[2] = shift_flat_full_end - shift_flat_full_start
let droop_noboost_uv = 1e6*vecmax(abs(changes))
let droop_mv = droop_uv/1e3
let droop_noboost_mv = droop_noboost_uv/1e3
let hold_error_mv = 1e3*abs(sampled_full - settled_full)
let pd_mid_swing_v = 1.8 - swing_mid
let pd_full_swing_v = 1.8 - swing_full
let reset_error_mv = 1e3*abs(vrst_level - pd_after_reset)
let psg_v = pfollow_dark - gate_dark
echo "droop_mv = $&droop_mv"
echo "droop_noboost_mv = $&droop_noboost_mv"
echo "droop_uv = $&droop_uv"
echo "droop_noboost_uv = $&droop_noboost_uv"
echo "hold_error_mv = $&hold_error_mv"
echo "nmos_reset_v = $&follow_dark"
echo "nmos_full_v = $&follow_full"
echo "hold_reset_v = $&start_dark"
echo "hold_full_v = $&start_full"
echo "col_reset_v = $&col_dark"
echo "col_full_v = $&col_full"
echo "psg_v = $&psg_v"
echo "pd_mid_swing_v = $&pd_mid_swing_v"
echo "pd_full_swing_v = $&pd_full_swing_v"
echo "reset_error_mv = $&reset_error_mv"
.endc
.end
