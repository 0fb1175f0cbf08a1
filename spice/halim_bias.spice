.subckt halim_bias vdd vss vbn vbl vbp vbnc vbpc vbt

* BETA MULTIPLIER
xmn1 vbn vbn vss vss sg13_hv_nmos w=2u l=2u       ; reference diode of the vbn mirror, 10 uA
xmn2 vbp vbn nr vss sg13_hv_nmos w=8u l=2u        ; K = 4 against xmn1
xmp1 vbn vbp vdd vdd sg13_hv_pmos w=8u l=2u       ; mirrors the vbp branch into xmn1
xmp2 vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u       ; reference diode of the vbp mirror, 10 uA
xr1 nr vss vss rppd w=1u l=72u                    ; sets 10 uA at tt, wide to keep its width error small

* CASCODE GATES
xmp3 vbnc vbp vdd vdd sg13_hv_pmos w=2u l=2u      ; quarter of xmp2, 2.5 uA
xmn3 vbnc vbnc vss vss sg13_hv_nmos w=1u l=8u     ; weak diode puts vbnc a Vov above the cascode Vgs
xmn4 vbpc vbn vss vss sg13_hv_nmos w=4u l=8u      ; half of xmn1, about 5 uA, so vbpc falls from vdd quickly at power-up
xmp4 vbpc vbpc vdd vdd sg13_hv_pmos w=4u l=13u    ; weak diode leaves room for the top sources

* PIXEL LOAD GATE
xmp5 vbl vbp vdd vdd sg13_hv_pmos w=4u l=2u       ; half of xmp2, 5 uA: vbl recovers from the other rows' kick within the first line
xmn5 vbl vbl vss vss sg13_hv_nmos w=40u l=2u      ; 2.5 x the 16/2 pixel load, so each load carries 2 uA in weak inversion

* PIXEL TRICKLE GATE
* The diode carries 1.5 uA, so vbt settles with the other lines although each
* trickle takes only a fifteenth of that.
xmn6 vbt vbn vss vss sg13_hv_nmos w=0.6u l=4u     ; W/L of 0.15 against xmn1, 1.5 uA
xmp6 vbt vbt vdd vdd sg13_hv_pmos w=7.5u l=5u ng=15 ; fifteen units of the pixel trickle, 0.5/5 um each

* START-UP
* The pull-up is a long, weak PMOS, so the start-up costs about 1.2 uA once the core runs.
xms1 vbp kick vbn vss sg13_hv_nmos w=1u l=1u      ; pulls vbp down and vbn up while kick is high
xms2 kick vbn vss vss sg13_hv_nmos w=2u l=2u      ; takes kick low once vbn is up
xms3 kick vss vdd vdd sg13_hv_pmos w=0.5u l=40u   ; weak pull-up on kick

* WIRING
xcbn vbn vss cparasitic c=20f
xcbp vbp vss cparasitic c=20f
xcbl vbl vss cparasitic c=20f
xcbt vbt vss cparasitic c=20f
.ends halim_bias
