HALIM model: hold capacitance, plate boost and hold-node leakage of the pixel
.param vmid = 1.8
.param vplate = 0.4
.param hold_dark = 1.0
.param hold_full = 0.3
.param boost_guess = 0.39
.param vcol = 2.3
.csparam vplate_value = {vplate}
.csparam hold_dark_value = {hold_dark}
.csparam hold_full_value = {hold_full}

* The hold node moves on femtoamperes while it holds, so the default 1 pS gmin
* and 1 pA abstol would swamp the leakage being read.
.option gmin=1e-18 abstol=1e-15

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}

* PHASES
* Hold with the row deselected, rst high and the plate at its readout level. The
* hold node is driven from outside the pixel, the column sits at its read level.
Vrst rst 0 {vdd}
Vsh sh 0 0
Vplate plate 0 {vplate} ac 0
Vrs rs_n 0 {vdd}
Vcol col 0 {vcol}
Vhold xpix.hold 0 {hold_dark + boost_guess} ac 0

* PIXEL
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias
xpd pd 0 halim_photodiode
xpix vdd 0 pd vmid rst sh plate rs_n col vbl vbt halim_pixel
xcolumn col vdd 0 vbl vbt vmid vdd 0 pd_rows halim_column
xpd_rows pd_rows 0 halim_photodiode cj=3.15p  ; the column's other 126 photodiodes, dark

.control
set num_threads=1

* HOLD CAPACITANCE AND BOOST
op
alter vhold acmag = 1
ac lin 1 100k 100k
let hold_capacitance = abs(imag(i(vhold))) / (2 * pi * 100e3)
let plate_capacitance = abs(imag(i(vplate))) / (2 * pi * 100e3)
echo "raw hold_capacitance $&hold_capacitance"
echo "raw plate_capacitance $&plate_capacitance"
alter vhold acmag = 0

* Vectors die with their plot at each analysis, so the levels are kept in variables.
let boost = vplate_value * plate_capacitance / hold_capacitance
let level = hold_dark_value + boost
set dark_boosted = "$&level"
let level = hold_full_value + boost
set full_boosted = "$&level"

* LEAKAGE
* The source current is what the hold capacitor would lose, boosted and not.
alter vhold dc = $dark_boosted
op
let leak = -i(vhold)
echo "raw leak_dark_boosted $&leak"
alter vhold dc = $full_boosted
op
let leak = -i(vhold)
echo "raw leak_full_boosted $&leak"
alter vplate dc = 0
alter vhold dc = $&hold_dark_value
op
let leak = -i(vhold)
echo "raw leak_dark_flat $&leak"
alter vhold dc = $&hold_full_value
op
let leak = -i(vhold)
echo "raw leak_full_flat $&leak"
.endc
.end
