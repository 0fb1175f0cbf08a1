* halim_lsup and halim_lsdn delay, output levels and idle current

* SUPPLIES
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0
vzero_vdd vdd_zero 0 {vdd}
vzero_vddl vddl_zero 0 {vddl}
vone_vdd vdd_one 0 {vdd}
vone_vddl vddl_one 0 {vddl}

* UP SHIFTER
vlogic ldrive 0 pulse(0 {vddl} 50n 2n 2n 100n 200n)
rlogic ldrive lin 1k
xbuf lbuf lin vddl vss sg13g2_buf_1
xup vdd vddl vss lbuf up halim_lsup
* Stand-in for the gate load of a gain or trim switch and its wire
xupn upn up vss vss sg13_hv_nmos w=4u l=0.5u
xupp upn up vdd vdd sg13_hv_pmos w=8u l=0.5u
xupw up vss cparasitic c=20f

* DOWN SHIFTER
vhigh hdrive 0 pulse(0 {vdd} 50n 2n 2n 100n 200n)
rdrive hdrive hin 1k
xdown vdd vddl vss hin down halim_lsdn
xdbuf dbuf down vddl vss sg13g2_buf_1

* IDLE UP SHIFTERS
* One rests low and one high, each on its own supplies so that only its own current is read.
xbuf0 lzero vss vddl vss sg13g2_buf_1
xbuf1 lone vddl vddl vss sg13g2_buf_1
xidle0 vdd_zero vddl_zero vss lzero yzero halim_lsup
xidle1 vdd_one vddl_one vss lone yone halim_lsup

.control
set num_threads=1
save v(lin) v(up) v(hin) v(down) v(vdd) v(vddl) i(vzero_vdd) i(vzero_vddl) i(vone_vdd) i(vone_vddl) v(yzero) v(yone)
tran 0.05n 450n

let vd = v(vdd)[0]
let vl = v(vddl)[0]
let half_up = vd/2
let half_lin = vl/2
let half_down = vl/2
let half_hin = vd/2

* Every measured vector starts at -1, so a failed meas cannot leave a plausible value.
let up_rise = -1
let up_fall = -1
let down_rise = -1
let down_fall = -1

* DELAYS ON THE SECOND PULSE
meas tran up_rise trig v(lin) val=half_lin rise=2 targ v(up) val=half_up rise=2
meas tran up_fall trig v(lin) val=half_lin fall=2 targ v(up) val=half_up fall=2
meas tran down_rise trig v(hin) val=half_hin rise=2 targ v(down) val=half_down rise=2
meas tran down_fall trig v(hin) val=half_hin fall=2 targ v(down) val=half_down fall=2

* RAILS
meas tran up_high avg v(up) from=340n to=350n
meas tran up_low avg v(up) from=440n to=450n
meas tran down_high avg v(down) from=340n to=350n
meas tran down_low avg v(down) from=440n to=450n

* IDLE CURRENT
meas tran zero_vdd avg i(vzero_vdd) from=300n to=450n
meas tran zero_vddl avg i(vzero_vddl) from=300n to=450n
meas tran one_vdd avg i(vone_vdd) from=300n to=450n
meas tran one_vddl avg i(vone_vddl) from=300n to=450n

if up_rise < 0 | up_fall < 0 | down_rise < 0 | down_fall < 0
  echo "error: a shifter output never crossed mid-rail"
  quit 1
end
if v(yzero)[length(v(yzero))-1] > 0.1*vd | v(yone)[length(v(yone))-1] < 0.9*vd
  echo "error: idle shifters rest at the wrong level"
  quit 1
end

let up_delay = 1e9*max(up_rise, up_fall)
let down_delay = 1e9*max(down_rise, down_fall)
let idle = 1e9*max(abs(zero_vdd) + abs(zero_vddl), abs(one_vdd) + abs(one_vddl))
echo "lsup_delay_ns = $&up_delay"
echo "lsdn_delay_ns = $&down_delay"
echo "lsup_high_v = $&up_high"
echo "lsup_low_v = $&up_low"
echo "lsdn_high_v = $&down_high"
echo "lsdn_low_v = $&down_low"
echo "lsup_idle_na = $&idle"
quit 0
.endc

.end
