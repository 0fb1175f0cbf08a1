.subckt halim_cdsamp vdd vss col out sum vmid phi_rst phi_col gsel0 gsel1 gsel2 vbn vbp vbnc vbpc

* COLUMN SOURCE
* The column source has a gate line of its own. col rises to vdd while no row
* is selected and falls by about 1 V when one is, and through xmcol's gate that
* step would kick vbp, which the beta multiplier takes about 1 us to recover.
* The local diode recovers in tens of ns and keeps the kick off vbp.
xmcol col vbcol vdd vdd sg13_hv_pmos w=48u l=2u ng=6            ; 12 x xmcdio, about 58 uA at tt for the pixel follower's gm
xmcref vbcol vbn vss vss sg13_hv_nmos w=2u l=4u                 ; about 5 uA from vbn, long for matching
xmcdio vbcol vbcol vdd vdd sg13_hv_pmos w=4u l=2u               ; one unit of xmcol
xcdec_col vbcol vdd cap_cmim w=30u l=30u                        ; 1.35 pF: about 30 ns with xmcdio, filters vbn's noise

* CONTROL INVERTERS
xmip_col phi_col_n phi_col vdd vdd sg13_hv_pmos w=2u l=0.45u
xmin_col phi_col_n phi_col vss vss sg13_hv_nmos w=1u l=0.45u
xmip_rst phi_rst_n phi_rst vdd vdd sg13_hv_pmos w=2u l=0.45u
xmin_rst phi_rst_n phi_rst vss vss sg13_hv_nmos w=1u l=0.45u
xmip_g0 gsel0_n gsel0 vdd vdd sg13_hv_pmos w=2u l=0.45u
xmin_g0 gsel0_n gsel0 vss vss sg13_hv_nmos w=1u l=0.45u
xmip_g1 gsel1_n gsel1 vdd vdd sg13_hv_pmos w=2u l=0.45u
xmin_g1 gsel1_n gsel1 vss vss sg13_hv_nmos w=1u l=0.45u
xmip_g2 gsel2_n gsel2 vdd vdd sg13_hv_pmos w=2u l=0.45u
xmin_g2 gsel2_n gsel2 vss vss sg13_hv_nmos w=1u l=0.45u

* COLUMN SWITCH
* col stays between 1.8 V and 2.6 V, where the PMOS half carries most of the conductance.
xmsw_colp col phi_col_n colin vdd sg13_hv_pmos w=10u l=0.45u     ; about 1 kOhm at col = 1.8 V
xmsw_coln col phi_col colin vss sg13_hv_nmos w=4u l=0.45u

* INPUT CAPACITOR
* Bottom plates (MINUS) sit on the driven side, top plates on sum.
xcin1 sum colin cap_cmim w=12.91u l=12.91u                      ; 250 fF unit
xcin2 sum colin cap_cmim w=12.91u l=12.91u
xcin3 sum colin cap_cmim w=12.91u l=12.91u
xcin4 sum colin cap_cmim w=12.91u l=12.91u
xcin5 sum colin cap_cmim w=12.91u l=12.91u
xcin6 sum colin cap_cmim w=12.91u l=12.91u
xcin7 sum colin cap_cmim w=12.91u l=12.91u
xcin8 sum colin cap_cmim w=12.91u l=12.91u

* FEEDBACK CAPACITORS
xcf0 sum out cap_cmim w=12.91u l=12.91u                         ; always in, sets gain 8
xcf1 top1 bot1 cap_cmim w=12.91u l=12.91u                       ; gsel0
xcf2a top2 bot2 cap_cmim w=12.91u l=12.91u                      ; gsel1
xcf2b top2 bot2 cap_cmim w=12.91u l=12.91u
xcf4a top4 bot4 cap_cmim w=12.91u l=12.91u                      ; gsel2
xcf4b top4 bot4 cap_cmim w=12.91u l=12.91u
xcf4c top4 bot4 cap_cmim w=12.91u l=12.91u
xcf4d top4 bot4 cap_cmim w=12.91u l=12.91u

* GAIN SWITCHES
* A deselected capacitor has both plates parked on vmid, so it loads neither sum nor out.
xmg1_sp top1 gsel0_n sum vdd sg13_hv_pmos w=4u l=0.45u           ; sized with the capacitor it serves
xmg1_sn top1 gsel0 sum vss sg13_hv_nmos w=2u l=0.45u
xmg1_op bot1 gsel0_n out vdd sg13_hv_pmos w=4u l=0.45u
xmg1_on bot1 gsel0 out vss sg13_hv_nmos w=2u l=0.45u
xmg1_tp top1 gsel0 vmid vdd sg13_hv_pmos w=1u l=0.45u           ; park, static
xmg1_bp bot1 gsel0 vmid vdd sg13_hv_pmos w=1u l=0.45u

xmg2_sp top2 gsel1_n sum vdd sg13_hv_pmos w=8u l=0.45u
xmg2_sn top2 gsel1 sum vss sg13_hv_nmos w=4u l=0.45u
xmg2_op bot2 gsel1_n out vdd sg13_hv_pmos w=8u l=0.45u
xmg2_on bot2 gsel1 out vss sg13_hv_nmos w=4u l=0.45u
xmg2_tp top2 gsel1 vmid vdd sg13_hv_pmos w=1u l=0.45u
xmg2_bp bot2 gsel1 vmid vdd sg13_hv_pmos w=1u l=0.45u

xmg4_sp top4 gsel2_n sum vdd sg13_hv_pmos w=16u l=0.45u
xmg4_sn top4 gsel2 sum vss sg13_hv_nmos w=8u l=0.45u
xmg4_op bot4 gsel2_n out vdd sg13_hv_pmos w=16u l=0.45u
xmg4_on bot4 gsel2 out vss sg13_hv_nmos w=8u l=0.45u
xmg4_tp top4 gsel2 vmid vdd sg13_hv_pmos w=1u l=0.45u
xmg4_bp bot4 gsel2 vmid vdd sg13_hv_pmos w=1u l=0.45u

* RESET SWITCH
xmrst_p sum phi_rst_n out vdd sg13_hv_pmos w=12u l=0.45u         ; well under 2 kOhm at ss_cold, keeps the reset-phase margin
xmrst_n sum phi_rst out vss sg13_hv_nmos w=6u l=0.45u

* OTA
xmtail tail vbn vss vss sg13_hv_nmos w=24u l=2u ng=12           ; 12 x the vbn reference, 120 uA
xmin_p fold_left vmid tail vss sg13_hv_nmos w=120u l=0.6u ng=12 ; near weak inversion, gm about 1.2 mS at 60 uA
xmin_n fold_right sum tail vss sg13_hv_nmos w=120u l=0.6u ng=12
xmtop_l fold_left vbp vdd vdd sg13_hv_pmos w=72u l=2u ng=9      ; 9 x the vbp reference, 90 uA, leaves 30 uA per branch
xmtop_r fold_right vbp vdd vdd sg13_hv_pmos w=72u l=2u ng=9
xmpc_l mirror vbpc fold_left vdd sg13_hv_pmos w=20u l=1u ng=2
xmpc_r out vbpc fold_right vdd sg13_hv_pmos w=20u l=1u ng=2
xmnc_l mirror vbnc sink_left vss sg13_hv_nmos w=20u l=1u ng=2
xmnc_r out vbnc sink_right vss sg13_hv_nmos w=20u l=1u ng=2
xmsink_l sink_left mirror vss vss sg13_hv_nmos w=20u l=1u ng=2   ; low Vov for room at 0.8 V, short for a high mirror pole
xmsink_r sink_right mirror vss vss sg13_hv_nmos w=20u l=1u ng=2

* BIAS DECOUPLING
* The OTA's slewing kicks the bias lines through the mirror gates.
xcdec_n vbn vss cap_cmim w=40u l=40u                           ; 2.4 pF
xcdec_p vdd vbp cap_cmim w=40u l=40u
xcdec_nc vbnc vss cap_cmim w=40u l=40u
xcdec_pc vdd vbpc cap_cmim w=40u l=40u
.ends halim_cdsamp
