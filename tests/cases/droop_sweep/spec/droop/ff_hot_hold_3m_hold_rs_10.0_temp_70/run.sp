* run at ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs
.temp 70
.param vdd=3.6
.param hold=3m
.param hold_rs=10.0
.param hold=1m                   ; hold window from 20 us
.end
