HALIM hold node current by path at the held levels, row deselected

.include ../spice/halim_bias.spice
.include ../spice/halim_column.spice
.include lib/photodiode.spice

* The hold node carries femtoamperes, so the default 1 pS gmin and 1 pA abstol
* would swamp the currents being read.
.option gmin=1e-18 abstol=1e-15

* Unboosted held levels and the boost of the droop bench at ff_hot and 70 C
.param hold_dark=1.093 hold_bright=0.128 boost=0.398
.param hold_rs=10                ; series resistance of the hold capacitor (Ohm), 0 keeps the kit's
.param hold_capacitor=-1         ; its instance number in an extracted pixel, -1 for the schematic
.param devices=1                 ; device currents by instance name, schematic only
.param vcol=2.3
.csparam hold_dark_value={hold_dark}
.csparam hold_bright_value={hold_bright}
.csparam boost_value={boost}
.csparam hold_rs_value={hold_rs}
.csparam hold_capacitor_value={hold_capacitor}
.csparam devices_value={devices}

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vmid vmid 0 1.8

* HOLD WITH THE ROW DESELECTED
Vrst rst 0 {vdd}
Vsh sh 0 0
Vplate plate 0 0.4
Vrs rs_n 0 {vdd}
Vcol col 0 {vcol}
Vhold xpix.hold 0 {hold_dark + boost}

* Rforce leaves follow to the pixel at 1 POhm and ties it to the hold level at
* 1 mOhm, which takes the sample switch's channel out of the hold current. At
* 1 Ohm the follower's current through it left 0.3 mV across the switch.
Vforce force 0 {hold_dark}
Rforce xpix.follow force 1e15

* PIXEL AND ITS COLUMN
xbias vdd 0 vbn vbl vbp vbnc vbpc vbt halim_bias
xpd pd 0 halim_photodiode
xpix vdd 0 pd vmid rst sh plate rs_n col vbl vbt halim_pixel
xcolumn col vdd 0 vbl vbt vmid vdd 0 pd_rows halim_column
xpd_rows pd_rows 0 halim_photodiode cj=3.15p  ; the column's other 126 photodiodes, dark

.control
set num_threads=1

* HOLD CAPACITOR SERIES RESISTANCE
* The kit's MIM model puts 55 mOhm in series with the capacitor. Its 18 S on the
* hold node leaves i(vhold) resolved only to about 4 fA, the size of the currents
* read here, so the resistance is raised. At DC the capacitor is open and the
* resistance changes nothing else. A variable name runs on through dots, so the
* resistor's own name comes from a variable.
if hold_rs_value > 0
  set mim = xchold
  if hold_capacitor_value >= 0
    set mim = x$&hold_capacitor_value
  end
  set resistor = .r1
  alter r.xpix.$mim$resistor resistance = $&hold_rs_value
end

* Every current is into the hold node, in fA, which is also the droop in uV that
* it gives over 1 ms on 1 pF. A figure's name ends in a variable's value because
* ngspice reads a variable's name up to the next space or dollar sign.
set joint = _
set fa = _fa
set volts = _v
foreach plate 0.4 0
  set mode = flat
  if $plate > 0
    set mode = boosted
  end
  foreach bright 0 1
    set side = dark
    let level = hold_dark_value
    if $bright > 0
      set side = bright
      let level = hold_bright_value
    end
    if $plate > 0
      let level = level + boost_value
    end
    set level = "$&level"

    * PIXEL AS IT HOLDS
    alter vplate dc = $plate
    alter vhold dc = $level
    alter vforce dc = $level
    alter rforce = 1e15
    op
    let total = 1e15*i(vhold)
    let capacitor = -1e15*i(vplate)
    let follow = v(xpix.follow)
    set total = "$&total"
    set capacitor = "$&capacitor"
    echo "hold_$side$joint$mode$volts = $level"
    echo "follow_$side$joint$mode$volts = $&follow"
    echo "total_$side$joint$mode$fa = $total"
    echo "capacitor_$side$joint$mode$fa = $capacitor"

    * DEVICE CURRENTS
    * PSP takes the higher of an NMOS's two channel terminals as its drain and
    * reports its junction, GIDL and gate currents that way round.
    if devices_value > 0
      let hold_is_drain = v(xpix.hold) gt v(xpix.follow)
      let sign = 2*hold_is_drain - 1
      let subthreshold = -1e15*sign*@n.xpix.xmsample.nsg13_hv_nmos[ids]
      let drain_junction = 1e15*@n.xpix.xmsample.nsg13_hv_nmos[ijd]
      let source_junction = 1e15*@n.xpix.xmsample.nsg13_hv_nmos[ijs]
      let hold_junction = hold_is_drain*drain_junction + (1 - hold_is_drain)*source_junction
      let follow_junction = hold_is_drain*source_junction + (1 - hold_is_drain)*drain_junction
      let gidl = -1e15*(hold_is_drain*@n.xpix.xmsample.nsg13_hv_nmos[igidl] + (1 - hold_is_drain)*@n.xpix.xmsample.nsg13_hv_nmos[igisl])
      let switch_gate = 1e15*(hold_is_drain*@n.xpix.xmsample.nsg13_hv_nmos[igd] + (1 - hold_is_drain)*@n.xpix.xmsample.nsg13_hv_nmos[igs])
      let follower_gate = -1e15*@n.xpix.xmpfollow.nsg13_hv_pmos[ige]
      let device_junction = hold_junction + gidl + switch_gate + follower_gate
      echo "subthreshold_$side$joint$mode$fa = $&subthreshold"
      echo "hold_junction_$side$joint$mode$fa = $&hold_junction"
      echo "follow_junction_$side$joint$mode$fa = $&follow_junction"
      echo "gidl_$side$joint$mode$fa = $&gidl"
      echo "switch_gate_$side$joint$mode$fa = $&switch_gate"
      echo "follower_gate_$side$joint$mode$fa = $&follower_gate"
      set subthreshold = "$&subthreshold"
      set device_junction = "$&device_junction"
    end

    * CHANNEL OUT
    alter rforce = 1m
    op
    let forced = 1e15*i(vhold)
    let channel = $total - forced
    let junction = forced - $capacitor
    echo "channel_$side$joint$mode$fa = $&channel"
    echo "junction_$side$joint$mode$fa = $&junction"
    * The channel's rest is PSP's fixed 1 fS from drain to source (its GMIN), not
    * a leakage of the device. closure compares the junction that the two
    * operating points give with the devices' own currents.
    if devices_value > 0
      let gmin = channel - $subthreshold
      let closure = junction - $device_junction
      echo "gmin_$side$joint$mode$fa = $&gmin"
      echo "closure_$side$joint$mode$fa = $&closure"
    end
  end
end
.endc
.end
