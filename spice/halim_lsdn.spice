.subckt halim_lsdn vdd vddl vss a y

* INPUT INVERTER
xan abar a vss vss sg13_hv_nmos w=1u l=0.5u                 $ vdd-level complement
xap abar a vdd vdd sg13_hv_pmos w=2u l=0.5u

* PULL-DOWNS
xpda n1 a vss vss sg13_hv_nmos w=2u l=0.5u                  $ full vdd gate drive, overpowers the kit pull-up
xpdb n2 abar vss vss sg13_hv_nmos w=2u l=0.5u

* VDDL LATCH
xla n2 n1 vddl vss sg13g2_inv_1
xlb n1 n2 vddl vss sg13g2_inv_1

xout y n2 vddl vss sg13g2_buf_1

.ends halim_lsdn
