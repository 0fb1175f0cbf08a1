* run at tt, 3.3 V, 0 C
.temp 0.0
.param vdd=3.3
.param iph_mid=1.28n iph_full=2.65n stop=12u
.param hold=1m                   ; hold window from 20 us
.end
