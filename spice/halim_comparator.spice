.subckt halim_comparator vdd vss inp inn strobe q

* PREAMP BIAS
xpref pref pref vdd vdd sg13_hv_pmos w=10u l=2u             $ 1:2 with the tail
xrtop pref vcas vss rhigh w=0.5u l=114u                      $ sets about 5 uA
xrbot vcas vss vss rhigh w=0.5u l=38u                        $ taps 0.55 V for the cascode gates

* PREAMP
xptail ps pref vdd vdd sg13_hv_pmos w=20u l=2u ng=2          $ low overdrive, saturated at 3.0 V
xpinp dp inp ps ps sg13_hv_pmos w=50u l=3u ng=4              $ 150 um2 for 0.37 mV sigma per device
xpinn dn inn ps ps sg13_hv_pmos w=50u l=3u ng=4              $ matches xpinp
xpcp on vcas dp vdd sg13_hv_pmos w=10u l=1u                  $ cascode, keeps the latch kick off inp
xpcn op vcas dn vdd sg13_hv_pmos w=10u l=1u
xpldp on on vss vss sg13_hv_nmos w=3u l=30u                  $ high overdrive sets the gain, 90 um2 for matching
xpldn op op vss vss sg13_hv_nmos w=3u l=30u

* STROBE BUFFER
xclkn clkb strobe vss vss sg13_hv_nmos w=2u l=0.5u
xclkp clkb strobe vdd vdd sg13_hv_pmos w=6u l=0.5u

* STRONGARM
xtail tail clkb vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
xinp xp op tail vdd sg13_hv_pmos w=12u l=2.5u ng=2           $ 30 um2, offset divided by the preamp gain
xinn xn on tail vdd sg13_hv_pmos w=12u l=2.5u ng=2
xlp a b xp vdd sg13_hv_pmos w=10u l=2u ng=2
xln b a xn vdd sg13_hv_pmos w=10u l=2u ng=2
xlna a b vss vss sg13_hv_nmos w=4u l=2u
xlnb b a vss vss sg13_hv_nmos w=4u l=2u

* PRECHARGE
xrxp xp clkb vss vss sg13_hv_nmos w=1u l=0.5u
xrxn xn clkb vss vss sg13_hv_nmos w=1u l=0.5u
xra a clkb vss vss sg13_hv_nmos w=1u l=0.5u
xrb b clkb vss vss sg13_hv_nmos w=1u l=0.5u

* DECISION INVERTERS
xian an a vss vss sg13_hv_nmos w=1u l=1u                     $ weak pull-down keeps the threshold above the a/b plateau
xiap an a vdd vdd sg13_hv_pmos w=4u l=0.5u
xibn bn b vss vss sg13_hv_nmos w=1u l=1u
xibp bn b vdd vdd sg13_hv_pmos w=4u l=0.5u

* SR LATCH
xsqp q bn vdd vdd sg13_hv_pmos w=2u l=0.5u
xsqp2 q qb vdd vdd sg13_hv_pmos w=2u l=0.5u
xsqn q bn sq vss sg13_hv_nmos w=2u l=0.5u
xsqn2 sq qb vss vss sg13_hv_nmos w=2u l=0.5u
xsbp qb an vdd vdd sg13_hv_pmos w=2u l=0.5u
xsbp2 qb q vdd vdd sg13_hv_pmos w=2u l=0.5u
xsbn qb an sb vss sg13_hv_nmos w=2u l=0.5u
xsbn2 sb q vss vss sg13_hv_nmos w=2u l=0.5u

* WIRING
xwinp inp vss cparasitic c=5f
xwinn inn vss cparasitic c=5f
xwop op vss cparasitic c=3f
xwon on vss cparasitic c=3f

.ends halim_comparator
