.subckt halim_trimdac vdd vss sum vmid phi_rst t0 t1 t2 t3 t4 t5

* RESET TIMING
xpbn pb phi_rst vss vss sg13_hv_nmos w=0.5u l=0.5u
xpbp pb phi_rst vdd vdd sg13_hv_pmos w=1u l=0.5u
xpdn pd pb vss vss sg13_hv_nmos w=0.5u l=0.5u
xpdp pd pb vdd vdd sg13_hv_pmos w=1u l=0.5u
* The rails move only after the series node is released, so they see a slow inverter
xd1n rdb pd vss vss sg13_hv_nmos w=0.5u l=4u                  $ about 5 ns of delay
xd1p rdb pd vdd vdd sg13_hv_pmos w=1u l=4u
xd2n rd rdb vss vss sg13_hv_nmos w=1u l=0.5u
xd2p rd rdb vdd vdd sg13_hv_pmos w=2u l=0.5u

* SERIES NODE RESET
xmrn mid pd vmid vss sg13_hv_nmos w=0.5u l=0.5u                $ minimum size to keep the injection small
xmrp mid pb vmid vdd sg13_hv_pmos w=0.5u l=0.5u

* RAILS
* rise sits at vss during reset and goes to vmid, fall does the opposite
xrsn rise rd vss vss sg13_hv_nmos w=2u l=0.5u                  $ drives up to 148 fF in a few ns
xrmn rise rdb vmid vss sg13_hv_nmos w=2u l=0.5u
xrmp rise rd vmid vdd sg13_hv_pmos w=4u l=0.5u
xfsn fall rdb vss vss sg13_hv_nmos w=2u l=0.5u
xfmn fall rd vmid vss sg13_hv_nmos w=2u l=0.5u
xfmp fall rdb vmid vdd sg13_hv_pmos w=4u l=0.5u

* BIT SWITCHES
xi0n tb0 t0 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi0p tb0 t0 vdd vdd sg13_hv_pmos w=1u l=0.5u
xr0n bot0 t0 rise vss sg13_hv_nmos w=0.5u l=0.5u                 $ 70 fF at most settles in about 1 ns
xr0p bot0 tb0 rise vdd sg13_hv_pmos w=1u l=0.5u
xf0n bot0 tb0 fall vss sg13_hv_nmos w=0.5u l=0.5u
xf0p bot0 t0 fall vdd sg13_hv_pmos w=1u l=0.5u
xi1n tb1 t1 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi1p tb1 t1 vdd vdd sg13_hv_pmos w=1u l=0.5u
xr1n bot1 t1 rise vss sg13_hv_nmos w=0.5u l=0.5u
xr1p bot1 tb1 rise vdd sg13_hv_pmos w=1u l=0.5u
xf1n bot1 tb1 fall vss sg13_hv_nmos w=0.5u l=0.5u
xf1p bot1 t1 fall vdd sg13_hv_pmos w=1u l=0.5u
xi2n tb2 t2 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi2p tb2 t2 vdd vdd sg13_hv_pmos w=1u l=0.5u
xr2n bot2 t2 rise vss sg13_hv_nmos w=0.5u l=0.5u
xr2p bot2 tb2 rise vdd sg13_hv_pmos w=1u l=0.5u
xf2n bot2 tb2 fall vss sg13_hv_nmos w=0.5u l=0.5u
xf2p bot2 t2 fall vdd sg13_hv_pmos w=1u l=0.5u
xi3n tb3 t3 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi3p tb3 t3 vdd vdd sg13_hv_pmos w=1u l=0.5u
xr3n bot3 t3 rise vss sg13_hv_nmos w=0.5u l=0.5u
xr3p bot3 tb3 rise vdd sg13_hv_pmos w=1u l=0.5u
xf3n bot3 tb3 fall vss sg13_hv_nmos w=0.5u l=0.5u
xf3p bot3 t3 fall vdd sg13_hv_pmos w=1u l=0.5u
xi4n tb4 t4 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi4p tb4 t4 vdd vdd sg13_hv_pmos w=1u l=0.5u
xr4n bot4 t4 rise vss sg13_hv_nmos w=0.5u l=0.5u
xr4p bot4 tb4 rise vdd sg13_hv_pmos w=1u l=0.5u
xf4n bot4 tb4 fall vss sg13_hv_nmos w=0.5u l=0.5u
xf4p bot4 t4 fall vdd sg13_hv_pmos w=1u l=0.5u
xi5n tb5 t5 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi5p tb5 t5 vdd vdd sg13_hv_pmos w=1u l=0.5u
xr5n bot5 t5 rise vss sg13_hv_nmos w=0.5u l=0.5u
xr5p bot5 tb5 rise vdd sg13_hv_pmos w=1u l=0.5u
xf5n bot5 tb5 fall vss sg13_hv_nmos w=0.5u l=0.5u
xf5p bot5 t5 fall vdd sg13_hv_pmos w=1u l=0.5u

* BINARY ARRAY
* Units are repeated instances so that the ratios hold in layout and under mismatch.
xc0_0 mid bot0 cap_cmim w=1.2u l=1.2u                      $ 2.35 fF unit, above the 1.3 um2 minimum
xc1_0 mid bot1 cap_cmim w=1.2u l=1.2u
xc1_1 mid bot1 cap_cmim w=1.2u l=1.2u
xc2_0 mid bot2 cap_cmim w=1.2u l=1.2u
xc2_1 mid bot2 cap_cmim w=1.2u l=1.2u
xc2_2 mid bot2 cap_cmim w=1.2u l=1.2u
xc2_3 mid bot2 cap_cmim w=1.2u l=1.2u
xc3_0 mid bot3 cap_cmim w=1.2u l=1.2u
xc3_1 mid bot3 cap_cmim w=1.2u l=1.2u
xc3_2 mid bot3 cap_cmim w=1.2u l=1.2u
xc3_3 mid bot3 cap_cmim w=1.2u l=1.2u
xc3_4 mid bot3 cap_cmim w=1.2u l=1.2u
xc3_5 mid bot3 cap_cmim w=1.2u l=1.2u
xc3_6 mid bot3 cap_cmim w=1.2u l=1.2u
xc3_7 mid bot3 cap_cmim w=1.2u l=1.2u
xc4_0 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_1 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_2 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_3 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_4 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_5 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_6 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_7 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_8 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_9 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_10 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_11 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_12 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_13 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_14 mid bot4 cap_cmim w=1.2u l=1.2u
xc4_15 mid bot4 cap_cmim w=1.2u l=1.2u
xc5_0 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_1 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_2 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_3 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_4 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_5 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_6 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_7 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_8 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_9 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_10 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_11 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_12 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_13 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_14 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_15 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_16 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_17 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_18 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_19 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_20 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_21 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_22 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_23 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_24 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_25 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_26 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_27 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_28 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_29 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_30 mid bot5 cap_cmim w=1.2u l=1.2u
xc5_31 mid bot5 cap_cmim w=1.2u l=1.2u

* SERIES CAPACITOR
* 27 units scale a unit to 0.67 fF at sum, or 1.2 mV per LSB on the 2 pF feedback capacitor.
xs0 sum mid cap_cmim w=1.2u l=1.2u
xs1 sum mid cap_cmim w=1.2u l=1.2u
xs2 sum mid cap_cmim w=1.2u l=1.2u
xs3 sum mid cap_cmim w=1.2u l=1.2u
xs4 sum mid cap_cmim w=1.2u l=1.2u
xs5 sum mid cap_cmim w=1.2u l=1.2u
xs6 sum mid cap_cmim w=1.2u l=1.2u
xs7 sum mid cap_cmim w=1.2u l=1.2u
xs8 sum mid cap_cmim w=1.2u l=1.2u
xs9 sum mid cap_cmim w=1.2u l=1.2u
xs10 sum mid cap_cmim w=1.2u l=1.2u
xs11 sum mid cap_cmim w=1.2u l=1.2u
xs12 sum mid cap_cmim w=1.2u l=1.2u
xs13 sum mid cap_cmim w=1.2u l=1.2u
xs14 sum mid cap_cmim w=1.2u l=1.2u
xs15 sum mid cap_cmim w=1.2u l=1.2u
xs16 sum mid cap_cmim w=1.2u l=1.2u
xs17 sum mid cap_cmim w=1.2u l=1.2u
xs18 sum mid cap_cmim w=1.2u l=1.2u
xs19 sum mid cap_cmim w=1.2u l=1.2u
xs20 sum mid cap_cmim w=1.2u l=1.2u
xs21 sum mid cap_cmim w=1.2u l=1.2u
xs22 sum mid cap_cmim w=1.2u l=1.2u
xs23 sum mid cap_cmim w=1.2u l=1.2u
xs24 sum mid cap_cmim w=1.2u l=1.2u
xs25 sum mid cap_cmim w=1.2u l=1.2u
xs26 sum mid cap_cmim w=1.2u l=1.2u

* WIRING
xwmid mid vss cparasitic c=10f
xwsum sum vss cparasitic c=2f

.ends halim_trimdac
