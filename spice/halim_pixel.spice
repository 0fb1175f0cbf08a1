.subckt halim_pixel vdd vss pd vrst rst sh plate rs_n col vbn

* RESET
XMreset pd rst vrst vss sg13_hv_nmos w=1u l=0.45u         ; short and wide for drive at 0.2 V above vrst plus Vth

* NMOS FOLLOWER AND SWITCHED LOAD
XMfollow vdd pd follow vss sg13_hv_nmos w=4u l=1u         ; moderate inversion at 1 uA keeps the bright level above the load knee
XMloadsw follow sh loadmid vss sg13_hv_nmos w=1u l=0.45u  ; a few mV drop at 1 uA
XMload loadmid vbn vss vss sg13_hv_nmos w=1.2u l=10u      ; W/L 0.12 of the 2/2 reference gives about 1 uA, long L for output resistance

* SAMPLE AND HOLD
XMsample follow sh hold vss sg13_hv_nmos w=0.5u l=0.5u    ; small W L for low injection and small junction
XChold hold plate cap_cmim w=26u l=26u                     ; 1.01 pF at cap typ

* PMOS FOLLOWER AND ROW SELECT
XMpfollow vss hold pfollow pfollow sg13_hv_pmos w=10u l=1u  ; 40 uA with its own well at the source, so no body effect
XMselect col rs_n pfollow vdd sg13_hv_pmos w=4u l=0.45u     ; about 20 mV drop at 40 uA

* WIRE LOADS
XCwirepd pd vss cparasitic c=3f
XCwirefollow follow vss cparasitic c=3f
XCwirehold hold vss cparasitic c=5f
XCwell pfollow vss cparasitic c=20f                         ; n-well of the PMOS follower to substrate

.ends
