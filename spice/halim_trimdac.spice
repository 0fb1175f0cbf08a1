.subckt halim_trimdac vdd vss sum vmid phi_rst t0 t1 t2 t3 t4 t5 lownoise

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
xfsn fall rdb vss vss sg13_hv_nmos w=2u l=0.5u                  $ the centring and coarse capacitors, 180 fF
xfmn fall rd vmid vss sg13_hv_nmos w=2u l=0.5u
xfmp fall rdb vmid vdd sg13_hv_pmos w=4u l=0.5u

* BIT SWITCHES
* A set bit puts its plate on rise and a clear bit on vss, so a bit that changes
* after the release moves its plate by the same vmid step as at the release.
xi0n tb0 t0 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi0p tb0 t0 vdd vdd sg13_hv_pmos w=1u l=0.5u
xr0n bot0 t0 rise vss sg13_hv_nmos w=0.5u l=0.5u                 $ 75 fF at most settles in about 1 ns
xr0p bot0 tb0 rise vdd sg13_hv_pmos w=1u l=0.5u
xz0n bot0 tb0 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi1n tb1 t1 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi1p tb1 t1 vdd vdd sg13_hv_pmos w=1u l=0.5u
xr1n bot1 t1 rise vss sg13_hv_nmos w=0.5u l=0.5u
xr1p bot1 tb1 rise vdd sg13_hv_pmos w=1u l=0.5u
xz1n bot1 tb1 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi2n tb2 t2 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi2p tb2 t2 vdd vdd sg13_hv_pmos w=1u l=0.5u
xr2n bot2 t2 rise vss sg13_hv_nmos w=0.5u l=0.5u
xr2p bot2 tb2 rise vdd sg13_hv_pmos w=1u l=0.5u
xz2n bot2 tb2 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi3n tb3 t3 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi3p tb3 t3 vdd vdd sg13_hv_pmos w=1u l=0.5u
xr3n bot3 t3 rise vss sg13_hv_nmos w=0.5u l=0.5u
xr3p bot3 tb3 rise vdd sg13_hv_pmos w=1u l=0.5u
xz3n bot3 tb3 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi4n tb4 t4 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi4p tb4 t4 vdd vdd sg13_hv_pmos w=1u l=0.5u
xr4n bot4 t4 rise vss sg13_hv_nmos w=0.5u l=0.5u
xr4p bot4 tb4 rise vdd sg13_hv_pmos w=1u l=0.5u
xz4n bot4 tb4 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi5n tb5 t5 vss vss sg13_hv_nmos w=0.5u l=0.5u
xi5p tb5 t5 vdd vdd sg13_hv_pmos w=1u l=0.5u
xr5n bot5 t5 rise vss sg13_hv_nmos w=0.5u l=0.5u
xr5p bot5 tb5 rise vdd sg13_hv_pmos w=1u l=0.5u
xz5n bot5 tb5 vss vss sg13_hv_nmos w=0.5u l=0.5u

* COARSE OFFSET SWITCH
* In low-noise mode the plate follows fall, from vmid in reset to vss at the release.
xiln lownoise_n lownoise vss vss sg13_hv_nmos w=0.5u l=0.5u
xilp lownoise_n lownoise vdd vdd sg13_hv_pmos w=1u l=0.5u
xcfn coarse lownoise fall vss sg13_hv_nmos w=1u l=0.5u            $ 104 fF, twice a bit switch
xcfp coarse lownoise_n fall vdd sg13_hv_pmos w=2u l=0.5u
xczn coarse lownoise_n vss vss sg13_hv_nmos w=1u l=0.5u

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

* CENTRING CAPACITOR
* 32 units step down at the release while code 100000 steps 32 up, so that code
* sits on zero offset.
xm0 mid fall cap_cmim w=1.2u l=1.2u
xm1 mid fall cap_cmim w=1.2u l=1.2u
xm2 mid fall cap_cmim w=1.2u l=1.2u
xm3 mid fall cap_cmim w=1.2u l=1.2u
xm4 mid fall cap_cmim w=1.2u l=1.2u
xm5 mid fall cap_cmim w=1.2u l=1.2u
xm6 mid fall cap_cmim w=1.2u l=1.2u
xm7 mid fall cap_cmim w=1.2u l=1.2u
xm8 mid fall cap_cmim w=1.2u l=1.2u
xm9 mid fall cap_cmim w=1.2u l=1.2u
xm10 mid fall cap_cmim w=1.2u l=1.2u
xm11 mid fall cap_cmim w=1.2u l=1.2u
xm12 mid fall cap_cmim w=1.2u l=1.2u
xm13 mid fall cap_cmim w=1.2u l=1.2u
xm14 mid fall cap_cmim w=1.2u l=1.2u
xm15 mid fall cap_cmim w=1.2u l=1.2u
xm16 mid fall cap_cmim w=1.2u l=1.2u
xm17 mid fall cap_cmim w=1.2u l=1.2u
xm18 mid fall cap_cmim w=1.2u l=1.2u
xm19 mid fall cap_cmim w=1.2u l=1.2u
xm20 mid fall cap_cmim w=1.2u l=1.2u
xm21 mid fall cap_cmim w=1.2u l=1.2u
xm22 mid fall cap_cmim w=1.2u l=1.2u
xm23 mid fall cap_cmim w=1.2u l=1.2u
xm24 mid fall cap_cmim w=1.2u l=1.2u
xm25 mid fall cap_cmim w=1.2u l=1.2u
xm26 mid fall cap_cmim w=1.2u l=1.2u
xm27 mid fall cap_cmim w=1.2u l=1.2u
xm28 mid fall cap_cmim w=1.2u l=1.2u
xm29 mid fall cap_cmim w=1.2u l=1.2u
xm30 mid fall cap_cmim w=1.2u l=1.2u
xm31 mid fall cap_cmim w=1.2u l=1.2u

* SERIES CAPACITOR
* 140 units scale a unit to 1.34 fF at sum, or 1.2 mV per LSB for a vmid step
* on the 2 pF feedback capacitor. Only a larger series capacitor raises the weight.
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
xs27 sum mid cap_cmim w=1.2u l=1.2u
xs28 sum mid cap_cmim w=1.2u l=1.2u
xs29 sum mid cap_cmim w=1.2u l=1.2u
xs30 sum mid cap_cmim w=1.2u l=1.2u
xs31 sum mid cap_cmim w=1.2u l=1.2u
xs32 sum mid cap_cmim w=1.2u l=1.2u
xs33 sum mid cap_cmim w=1.2u l=1.2u
xs34 sum mid cap_cmim w=1.2u l=1.2u
xs35 sum mid cap_cmim w=1.2u l=1.2u
xs36 sum mid cap_cmim w=1.2u l=1.2u
xs37 sum mid cap_cmim w=1.2u l=1.2u
xs38 sum mid cap_cmim w=1.2u l=1.2u
xs39 sum mid cap_cmim w=1.2u l=1.2u
xs40 sum mid cap_cmim w=1.2u l=1.2u
xs41 sum mid cap_cmim w=1.2u l=1.2u
xs42 sum mid cap_cmim w=1.2u l=1.2u
xs43 sum mid cap_cmim w=1.2u l=1.2u
xs44 sum mid cap_cmim w=1.2u l=1.2u
xs45 sum mid cap_cmim w=1.2u l=1.2u
xs46 sum mid cap_cmim w=1.2u l=1.2u
xs47 sum mid cap_cmim w=1.2u l=1.2u
xs48 sum mid cap_cmim w=1.2u l=1.2u
xs49 sum mid cap_cmim w=1.2u l=1.2u
xs50 sum mid cap_cmim w=1.2u l=1.2u
xs51 sum mid cap_cmim w=1.2u l=1.2u
xs52 sum mid cap_cmim w=1.2u l=1.2u
xs53 sum mid cap_cmim w=1.2u l=1.2u
xs54 sum mid cap_cmim w=1.2u l=1.2u
xs55 sum mid cap_cmim w=1.2u l=1.2u
xs56 sum mid cap_cmim w=1.2u l=1.2u
xs57 sum mid cap_cmim w=1.2u l=1.2u
xs58 sum mid cap_cmim w=1.2u l=1.2u
xs59 sum mid cap_cmim w=1.2u l=1.2u
xs60 sum mid cap_cmim w=1.2u l=1.2u
xs61 sum mid cap_cmim w=1.2u l=1.2u
xs62 sum mid cap_cmim w=1.2u l=1.2u
xs63 sum mid cap_cmim w=1.2u l=1.2u
xs64 sum mid cap_cmim w=1.2u l=1.2u
xs65 sum mid cap_cmim w=1.2u l=1.2u
xs66 sum mid cap_cmim w=1.2u l=1.2u
xs67 sum mid cap_cmim w=1.2u l=1.2u
xs68 sum mid cap_cmim w=1.2u l=1.2u
xs69 sum mid cap_cmim w=1.2u l=1.2u
xs70 sum mid cap_cmim w=1.2u l=1.2u
xs71 sum mid cap_cmim w=1.2u l=1.2u
xs72 sum mid cap_cmim w=1.2u l=1.2u
xs73 sum mid cap_cmim w=1.2u l=1.2u
xs74 sum mid cap_cmim w=1.2u l=1.2u
xs75 sum mid cap_cmim w=1.2u l=1.2u
xs76 sum mid cap_cmim w=1.2u l=1.2u
xs77 sum mid cap_cmim w=1.2u l=1.2u
xs78 sum mid cap_cmim w=1.2u l=1.2u
xs79 sum mid cap_cmim w=1.2u l=1.2u
xs80 sum mid cap_cmim w=1.2u l=1.2u
xs81 sum mid cap_cmim w=1.2u l=1.2u
xs82 sum mid cap_cmim w=1.2u l=1.2u
xs83 sum mid cap_cmim w=1.2u l=1.2u
xs84 sum mid cap_cmim w=1.2u l=1.2u
xs85 sum mid cap_cmim w=1.2u l=1.2u
xs86 sum mid cap_cmim w=1.2u l=1.2u
xs87 sum mid cap_cmim w=1.2u l=1.2u
xs88 sum mid cap_cmim w=1.2u l=1.2u
xs89 sum mid cap_cmim w=1.2u l=1.2u
xs90 sum mid cap_cmim w=1.2u l=1.2u
xs91 sum mid cap_cmim w=1.2u l=1.2u
xs92 sum mid cap_cmim w=1.2u l=1.2u
xs93 sum mid cap_cmim w=1.2u l=1.2u
xs94 sum mid cap_cmim w=1.2u l=1.2u
xs95 sum mid cap_cmim w=1.2u l=1.2u
xs96 sum mid cap_cmim w=1.2u l=1.2u
xs97 sum mid cap_cmim w=1.2u l=1.2u
xs98 sum mid cap_cmim w=1.2u l=1.2u
xs99 sum mid cap_cmim w=1.2u l=1.2u
xs100 sum mid cap_cmim w=1.2u l=1.2u
xs101 sum mid cap_cmim w=1.2u l=1.2u
xs102 sum mid cap_cmim w=1.2u l=1.2u
xs103 sum mid cap_cmim w=1.2u l=1.2u
xs104 sum mid cap_cmim w=1.2u l=1.2u
xs105 sum mid cap_cmim w=1.2u l=1.2u
xs106 sum mid cap_cmim w=1.2u l=1.2u
xs107 sum mid cap_cmim w=1.2u l=1.2u
xs108 sum mid cap_cmim w=1.2u l=1.2u
xs109 sum mid cap_cmim w=1.2u l=1.2u
xs110 sum mid cap_cmim w=1.2u l=1.2u
xs111 sum mid cap_cmim w=1.2u l=1.2u
xs112 sum mid cap_cmim w=1.2u l=1.2u
xs113 sum mid cap_cmim w=1.2u l=1.2u
xs114 sum mid cap_cmim w=1.2u l=1.2u
xs115 sum mid cap_cmim w=1.2u l=1.2u
xs116 sum mid cap_cmim w=1.2u l=1.2u
xs117 sum mid cap_cmim w=1.2u l=1.2u
xs118 sum mid cap_cmim w=1.2u l=1.2u
xs119 sum mid cap_cmim w=1.2u l=1.2u
xs120 sum mid cap_cmim w=1.2u l=1.2u
xs121 sum mid cap_cmim w=1.2u l=1.2u
xs122 sum mid cap_cmim w=1.2u l=1.2u
xs123 sum mid cap_cmim w=1.2u l=1.2u
xs124 sum mid cap_cmim w=1.2u l=1.2u
xs125 sum mid cap_cmim w=1.2u l=1.2u
xs126 sum mid cap_cmim w=1.2u l=1.2u
xs127 sum mid cap_cmim w=1.2u l=1.2u
xs128 sum mid cap_cmim w=1.2u l=1.2u
xs129 sum mid cap_cmim w=1.2u l=1.2u
xs130 sum mid cap_cmim w=1.2u l=1.2u
xs131 sum mid cap_cmim w=1.2u l=1.2u
xs132 sum mid cap_cmim w=1.2u l=1.2u
xs133 sum mid cap_cmim w=1.2u l=1.2u
xs134 sum mid cap_cmim w=1.2u l=1.2u
xs135 sum mid cap_cmim w=1.2u l=1.2u
xs136 sum mid cap_cmim w=1.2u l=1.2u
xs137 sum mid cap_cmim w=1.2u l=1.2u
xs138 sum mid cap_cmim w=1.2u l=1.2u
xs139 sum mid cap_cmim w=1.2u l=1.2u

* WIRING
xwmid mid vss cparasitic c=25f                                 $ 235 units on the series node
xwsum sum vss cparasitic c=5f

* COARSE OFFSET CAPACITOR
* The low-noise rewrite carries no reset turn-off step, so its dark output sits
* 73 to 112 mV below vmid at code 32 (extracted pixel, five corners). Four
* units on sum lift out by about 92 mV, and the fine code stays near mid-range.
xk0 sum coarse cap_cmim w=4.1u l=4.1u                      $ 25.9 fF
xk1 sum coarse cap_cmim w=4.1u l=4.1u
xk2 sum coarse cap_cmim w=4.1u l=4.1u
xk3 sum coarse cap_cmim w=4.1u l=4.1u
.ends halim_trimdac
