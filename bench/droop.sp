HALIM pixel hold droop, hold error and levels

.include ../spice/halim_bias.spice
.include ../spice/halim_column.spice
.include lib/photodiode.spice

* The hold and PMOS follower source nodes move on femtoampere currents, so the
* default 1 pS gmin and 1 pA abstol would swamp the leakage being measured.
.option gmin=1e-18 abstol=1e-15

.param iph_mid=1.28n iph_full=2.65n stop=12u

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vmid vmid_source 0 1.8
Rmid vmid_source vrst 1k

* BIAS
xbias vdd 0 vbn vbl vbp vbnc vbpc halim_bias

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
Vrsdark rsdark_source 0 pwl(0 {vdd} 2.7u {vdd} 2.702u 0 4.2u 0 4.202u {vdd} 1022u {vdd} 1022.002u 0 1025u 0 1025.002u {vdd})
Rrsdark rsdark_source rs_dark_n 1k
Vrsfull rsfull_source 0 pwl(0 {vdd} 4.3u {vdd} 4.302u 0 5.8u 0 5.802u {vdd} 1026u {vdd} 1026.002u 0 1029u 0 1029.002u {vdd})
Rrsfull rsfull_source rs_full_n 1k
Vrsref rsref_source 0 pwl(0 {vdd} 4.3u {vdd} 4.302u 0 5.8u 0 5.802u {vdd})
Rrsref rsref_source rs_reference_n 1k
Vrsother rsother_source 0 pwl(0 {vdd} 2.7u {vdd} 2.702u 0 5.8u 0 5.802u {vdd})
Rrsother rsother_source rs_other_n 1k

* COLUMNS WITH THEIR 40 uA SOURCES
Xcolumn col vdd 0 halim_column
XMsource col vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4
XMsource_mid col_mid vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4
XMsource_flat_dark col_flat_dark vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4
XMsource_flat_mid col_flat_mid vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4
XMsource_flat_full col_flat_full vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4
XMsource_reference col_reference vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4

* BOOSTED PIXELS
Xdiode_dark pd_dark 0 halim_photodiode iph=0 stop={stop}
Xdark vdd 0 pd_dark vrst rst_dark sh_dark plate_boost rs_dark_n col vbl halim_pixel
Xdiode_mid pd_mid 0 halim_photodiode iph={iph_mid} stop={stop}
Xmid vdd 0 pd_mid vrst rst_mid sh_mid plate_boost rs_other_n col_mid vbl halim_pixel
Xdiode_full pd_full 0 halim_photodiode iph={iph_full} stop={stop}
Xfull vdd 0 pd_full vrst rst_full sh_full plate_boost rs_full_n col vbl halim_pixel

* PIXELS WITHOUT BOOST
Xdiode_flat_dark pd_flat_dark 0 halim_photodiode iph=0 stop={stop}
Xflat_dark vdd 0 pd_flat_dark vrst rst_flat_dark sh_flat_dark plate_flat rs_other_n col_flat_dark vbl halim_pixel
Xdiode_flat_mid pd_flat_mid 0 halim_photodiode iph={iph_mid} stop={stop}
Xflat_mid vdd 0 pd_flat_mid vrst rst_flat_mid sh_flat_mid plate_flat rs_other_n col_flat_mid vbl halim_pixel
Xdiode_flat_full pd_flat_full 0 halim_photodiode iph={iph_full} stop={stop}
Xflat_full vdd 0 pd_flat_full vrst rst_flat_full sh_flat_full plate_flat rs_other_n col_flat_full vbl halim_pixel

* REFERENCE PIXEL
Xdiode_reference pd_reference 0 halim_photodiode iph={iph_full} stop={stop}
Xreference vdd 0 pd_reference vrst rst_reference sh_reference plate_reference rs_reference_n col_reference vbl halim_pixel

.control
set num_threads=1
save v(vrst) v(pd_full) v(pd_mid) v(pd_reference) v(col) v(xdark.hold) v(xmid.hold) v(xfull.hold)
+ v(xflat_dark.hold) v(xflat_mid.hold) v(xflat_full.hold) v(xreference.hold)
+ v(xdark.follow) v(xfull.follow) v(xdark.pfollow) v(xfull.pfollow)
* A 0.5 us step limit keeps the 1 ms hold cheap. A 0.1 us limit moved the hold
* nodes by less than 10 uV.
tran 10n 1030u 0 0.5u

* SENTINELS
let start_dark = 1e30
let start_mid = 1e30
let start_full = 1e30
let end_dark = 1e30
let end_mid = 1e30
let end_full = 1e30
let start_flat_dark = 1e30
let start_flat_mid = 1e30
let start_flat_full = 1e30
let end_flat_dark = 1e30
let end_flat_mid = 1e30
let end_flat_full = 1e30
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

* HOLD WINDOW
meas tran start_dark find v(xdark.hold) at=20u
meas tran start_mid find v(xmid.hold) at=20u
meas tran start_full find v(xfull.hold) at=20u
meas tran end_dark find v(xdark.hold) at=1020u
meas tran end_mid find v(xmid.hold) at=1020u
meas tran end_full find v(xfull.hold) at=1020u
meas tran start_flat_dark find v(xflat_dark.hold) at=20u
meas tran start_flat_mid find v(xflat_mid.hold) at=20u
meas tran start_flat_full find v(xflat_full.hold) at=20u
meas tran end_flat_dark find v(xflat_dark.hold) at=1020u
meas tran end_flat_mid find v(xflat_mid.hold) at=1020u
meas tran end_flat_full find v(xflat_full.hold) at=1020u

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
meas tran col_dark find v(col) at=1025u
meas tran pfollow_dark find v(xdark.pfollow) at=1025u
meas tran gate_dark find v(xdark.hold) at=1025u
meas tran col_full find v(col) at=1029u

let values = vector(24)
let values[0] = start_dark
let values[1] = start_mid
let values[2] = start_full
let values[3] = end_dark
let values[4] = end_mid
let values[5] = end_full
let values[6] = start_flat_dark
let values[7] = start_flat_mid
let values[8] = start_flat_full
let values[9] = end_flat_dark
let values[10] = end_flat_mid
let values[11] = end_flat_full
let values[12] = follow_dark
let values[13] = follow_full
let values[14] = sampled_full
let values[15] = settled_full
let values[16] = swing_mid
let values[17] = swing_full
let values[18] = pd_after_reset
let values[19] = vrst_level
let values[20] = col_dark
let values[21] = col_full
let values[22] = pfollow_dark
let values[23] = gate_dark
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
let changes[0] = end_dark - start_dark
let changes[1] = end_mid - start_mid
let changes[2] = end_full - start_full
let droop_mv = 1e3*vecmax(abs(changes))
let changes[0] = end_flat_dark - start_flat_dark
let changes[1] = end_flat_mid - start_flat_mid
let changes[2] = end_flat_full - start_flat_full
let droop_noboost_mv = 1e3*vecmax(abs(changes))
let hold_error_mv = 1e3*abs(sampled_full - settled_full)
let pd_mid_swing_v = 1.8 - swing_mid
let pd_full_swing_v = 1.8 - swing_full
let reset_error_mv = 1e3*abs(vrst_level - pd_after_reset)
let psg_v = pfollow_dark - gate_dark
echo "droop_mv = $&droop_mv"
echo "droop_noboost_mv = $&droop_noboost_mv"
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
