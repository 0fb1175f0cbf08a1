* The junction is a linear 25 fF capacitor rather than a kit diode, so that a
* given photocurrent gives the same swing at every corner and the noise budget's
* 25 fF holds exactly. The photocurrent stops at time stop to freeze the node.
.subckt halim_photodiode pd vss iph=0 stop=1 cj=25f
Cjunction pd vss {cj}
Iphoto pd vss pwl(0 {iph} {stop} {iph} {stop+2n} 0)
.ends
