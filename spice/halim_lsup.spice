.subckt halim_lsup vdd vddl vss a y

xinv abar a vddl vss sg13g2_inv_1

* PULL-DOWNS
xpda n1 a vss vss sg13_hv_nmos w=4u l=0.5u                  $ only vddl gate drive at sf_cold
xpdb n2 abar vss vss sg13_hv_nmos w=4u l=0.5u

* CROSS-COUPLED LOADS
xpua n1 n2 vdd vdd sg13_hv_pmos w=0.5u l=2u                 $ long and narrow so the pull-downs win
xpub n2 n1 vdd vdd sg13_hv_pmos w=0.5u l=2u

* OUTPUT INVERTER
xon y n1 vss vss sg13_hv_nmos w=1u l=0.5u
xop y n1 vdd vdd sg13_hv_pmos w=2u l=0.5u
xdn nd n2 vss vss sg13_hv_nmos w=1u l=0.5u                  $ dummy, balances n1 and n2
xdp nd n2 vdd vdd sg13_hv_pmos w=2u l=0.5u

.ends halim_lsup
