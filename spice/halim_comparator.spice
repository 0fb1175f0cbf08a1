.subckt halim_comparator vdd vss inp inn strobe q

* PREAMP BIAS
xpref pref pref vdd vdd sg13_hv_pmos w=10u l=2u             $ 1:2 with the tail
xrtop pref vcas vss rhigh w=0.5u l=130u                      $ sets about 5 uA
xrbot vcas vss vss rhigh w=0.5u l=22u                        $ taps 0.36 V, so the cascodes stay saturated over the 0.8 V loads

* PREAMP
xptail ps pref vdd vdd sg13_hv_pmos w=20u l=2u ng=2          $ low overdrive, saturated at 3.0 V
xpinp dp inp ps ps sg13_hv_pmos w=64u l=3u ng=4              $ 192 um2 for 0.32 mV sigma per device, 0.3 pF on inp
xpinn dn inn ps ps sg13_hv_pmos w=64u l=3u ng=4              $ matches xpinp
xpcp on vcas dp vdd sg13_hv_pmos w=10u l=1u                  $ cascode, keeps the latch kick off inp
xpcn op vcas dn vdd sg13_hv_pmos w=10u l=1u
xpldp on vss vss rhigh w=2u l=228u                           $ 0.8 V at balance for a gain of 10; twice the 1/114 um width to halve the load mismatch
xpldn op vss vss rhigh w=2u l=228u
xclamp_a on on op vss sg13_hv_nmos w=1u l=1u                  $ off at balance; limits on and op to about 1 V apart so the
xclamp_b op op on vss sg13_hv_nmos w=1u l=1u                  $ cascodes stay saturated when out sits 1 V from inn

* STROBE BUFFER
xclkn clkb strobe vss vss sg13_hv_nmos w=2u l=0.5u
xclkp clkb strobe vdd vdd sg13_hv_pmos w=6u l=0.5u

* STRONGARM
xtail tail clkb vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4       $ scaled with the latch
xinp xp op tail vdd sg13_hv_pmos w=48u l=2.5u ng=8           $ 120 um2; the latch terms, divided by the preamp gain, were 0.7 mV at ff_hot
xinn xn on tail vdd sg13_hv_pmos w=48u l=2.5u ng=8
xlp a b xp vdd sg13_hv_pmos w=20u l=2u ng=4                  $ doubled with the inputs, 0.34 mV before
xln b a xn vdd sg13_hv_pmos w=20u l=2u ng=4
xlna a b vss vss sg13_hv_nmos w=16u l=4u ng=2                $ 64 um2, 0.29 mV before
xlnb b a vss vss sg13_hv_nmos w=16u l=4u ng=2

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
