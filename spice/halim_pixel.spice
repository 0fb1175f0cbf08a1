.subckt halim_pixel vdd vss pd vrst rst sh plate rs_n col vbn

* RESET
XMreset pd rst vrst vss sg13_hv_nmos w=1u l=0.45u           ; minimum L for drive with only 0.2 V above vrst plus Vth at ss_cold

* NMOS FOLLOWER AND SWITCHED LOAD
XMfollow vdd pd follow vss sg13_hv_nmos w=4u l=1u           ; 0.23 V bright level at ss_cold with 25 fF photodiode kept dominant
XMloadsw follow sh loadmid vss sg13_hv_nmos w=1u l=0.45u    ; under 5 mV drop at 1 uA
XMload loadmid vbn vss vss sg13_hv_nmos w=1.2u l=10u        ; W/L of 0.12 against the 2/2 reference gives 1.1 uA, long L for output resistance

* SAMPLE AND HOLD
XMsample follow sh hold vss sg13_hv_nmos w=0.5u l=0.5u      ; small channel charge and source junction on the hold node
XChold hold plate cap_cmim w=26u l=26u                       ; 1.01 pF at cap typ, 0.91 pF at bcs

* PMOS FOLLOWER AND ROW SELECT
XMpfollow vss hold pfollow pfollow sg13_hv_pmos w=10u l=1u  ; 1.1 to 1.2 V source-gate at 40 uA, gate area sets coupling from its source
XMselect col rs_n pfollow col sg13_hv_pmos w=4u l=0.45u      ; well on col: no body effect, so its drop stays flat over the column swing

* WIRE LOADS
XCwirepd pd vss cparasitic c=3f                             ; photodiode contact and gate strap
XCwirefollow follow vss cparasitic c=3f                     ; short local wire
XCwirehold hold vss cparasitic c=5f                         ; MIM top plate strap to the PMOS gate
XCwell pfollow vss cparasitic c=20f                         ; n-well of the PMOS follower to substrate
XCwellselect col vss cparasitic c=4f                        ; n-well of the row select to substrate

.ends
