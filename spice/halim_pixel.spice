.subckt halim_pixel vdd vss pd vrst rst sh plate rs_n col vbl vbt

* RESET
XMreset pd rst vrst vss sg13_hv_nmos w=1u l=0.45u           ; minimum L for drive with only 0.2 V above vrst plus Vth at ss_cold

* NMOS FOLLOWER AND SWITCHED LOAD
* The follower sits in an isolated p-well tied to its source, so its gain has no body effect.
* The layout draws the well as the kit's 8 x 8 um isolbox, which the sign-off LVS cannot
* match, so the box is left out here and its two junction diodes are not simulated.
XMfollow vdd pd follow follow sg13_hv_nmos w=4u l=1u        ; small gate keeps the 25 fF photodiode node dominant
XMbleed follow vbl vss vss sg13_hv_nmos w=0.4u l=2u         ; 50 nA, a fortieth of the load, so the follower tracks pd while sh is low
XMloadsw follow sh loadmid vss sg13_hv_nmos w=1u l=0.45u    ; under 10 mV drop at 2 uA
XMload loadmid vbl vss vss sg13_hv_nmos w=16u l=2u ng=2     ; 2 uA in weak inversion slews a bright hold node within the 1.5 us sample

* SAMPLE AND HOLD
XMsample follow sh hold vss sg13_hv_nmos w=0.5u l=0.5u      ; small channel charge and source junction on the hold node
XChold hold plate cap_cmim w=26u l=26u                       ; 1.01 pF at cap typ, 0.91 pF at bcs

* PMOS FOLLOWER AND ROW SELECT
XMpfollow vss hold pfollow pfollow sg13_hv_pmos w=30u l=0.5u ng=6 ; W/L of 60 for the column settling; 15 um2 of gate, which sets the reselect lift on the hold
XMselect col rs_n pfollow col sg13_hv_pmos w=12u l=0.45u ng=3 ; well on col: no body effect, so its drop stays flat over the column swing

* TRICKLE
* About 0.1 uA from vdd keeps the deselected follower conducting, so its source
* sits one source-gate voltage above the hold node instead of floating. A
* floating source drifts for as long as the row waits and couples that drift
* into the hold node through the follower's gate.
XMtrickle pfollow vbt vdd vdd sg13_hv_pmos w=0.5u l=5u       ; one fifteenth of the vbt diode in halim_bias; own well on vdd

.ends
