* halim_comparator input-referred offset by binary search

.param vmid=1.8
.param vtest=1.8
.param tstrobe=30n
.param twidth=60n

* SUPPLIES
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0
vvmid vmid 0 {vmid}

* INPUTS
vinp pdrive 0 dc {vtest}
rinp pdrive inp 1k
cinp inp vss 1p                                              $ ADC sampling capacitor on out, none on inn
rinn vmid inn 1k

vstrobe sdrive 0 pulse(0 {vdd} {tstrobe} 2n 2n {twidth} 1)
rstrobe sdrive strobe 1k

* DEVICE AND LOAD
xdut vdd vss inp inn strobe q halim_comparator
xshift vdd vddl vss q qlow halim_lsdn
xload cmp qlow vddl vss sg13g2_buf_1

* INPUT CAPACITANCE
vcin cdrive 0 dc 1.8 pwl(0 1.8 5n 1.8 7n 1.81)
vcsense cdrive cin 0
xcin vdd vss cin vmid vss qc halim_comparator
.nodeset v(qc)=0
.include lib/latch_shunt.spice

.control
set num_threads=1
save v(cmp) v(xdut.a) v(xdut.b) v(inp) v(vdd) v(vddl) i(vcsense)

* Vectors die with their plot at each tran, so the search state lives in variables.
set lo = -8e-3
set hi = 8e-3
set bad = 0

* ENDPOINT CHECKS
alter vinp dc = 1.808
tran 0.1n 130n
let n = length(time)
let vl = v(vddl)[0]
let high_end = v(cmp)[n-1]
set high_ok = "$&high_end"
alter vinp dc = 1.792
tran 0.1n 130n
let n = length(time)
let vl = v(vddl)[0]
let low_end = v(cmp)[n-1]
if $high_ok < 0.8*vl | low_end > 0.2*vl
  echo "error: comparator does not decide at +/-8 mV"
  set bad = 1
end

* BINARY SEARCH
* cmp is read after strobe has fallen, so every step also checks that the SR latch holds.
repeat 12
  let mid = ($lo + $hi)/2
  set middle = "$&mid"
  let vin = 1.8 + mid
  alter vinp dc = $&vin
  tran 0.1n 130n
  let n = length(time)
  let vl = v(vddl)[0]
  let split = vecmax(abs(v(xdut.a) - v(xdut.b)))
  if split < 0.8*v(vdd)[0]
    echo "error: latch not resolved at" $middle
    set bad = 1
  end
  if v(cmp)[n-1] > 0.5*vl
    set hi = $middle
  else
    set lo = $middle
  end
end
let offset = 1e3*($lo + $hi)/2
if abs(offset) > 7.9
  echo "error: offset outside the search range"
  set bad = 1
end
set offset_text = "$&offset"

* KICK AND INPUT CAPACITANCE
alter vinp dc = 1.8
tran 0.1n 130n
meas tran vbefore find v(inp) at=29n
meas tran vpeak max v(inp) from=30n to=90n
meas tran vlow min v(inp) from=30n to=90n
let kick = 1e3*max(abs(vpeak - vbefore), abs(vlow - vbefore))
meas tran qin integ i(vcsense) from=4n to=28n
let cin = abs(qin)/10m*1e15

if $bad = 1
  echo "offset_mv = 1000"
  quit 1
end
echo "offset_mv = $offset_text"
echo "kick_mv = $&kick"
echo "cin_ff = $&cin"
quit 0
.endc

.end
