.param vplate = 0.4
.param vmid = 1.8
.csparam vdd_value = {vdd}
.csparam vddl_value = {vddl}

.include ../../spice/halim_column.spice
.include ../../spice/halim_channel.spice
.include photodiode.spice
.include latch_shunt.spice

* The search reads the trim DAC up to 2 us later after its release than the
* offset line does, so its series node must not drift between them.
.option rshunt=1e13

* Trapezoidal integration runs this deck about a fifth faster than gear. At tt
* every level the deck prints agreed with gear within 0.2 mV.
.option method=trap

* HOLD NODES AT POWER-UP
* The hold nodes start from hold_start; the trim search must reach the same
* code from 0 V and from vdd (signoff sim ... --at hold_start=3.3).
.param hold_start = 0
.ic v(xchannel.xpix0.hold)={hold_start} v(xchannel.xpix1.hold)={hold_start}

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid_drive 0 {vmid}
Rmid vmid_drive vmid 100

* PHOTODIODES
xpd0 pd0 0 halim_photodiode
xpd1 pd1 0 halim_photodiode
xpd_rows pd_rows 0 halim_photodiode cj=3.15p  ; the column's other 126 photodiodes, dark

* CHANNEL AND ITS LOAD
xchannel vdd vddl 0 vmid pd0 pd1 rst0 rst1 sh0 sh1 plate0 plate1 rs0_n rs1_n
+ phi_rst phi_col strobe cmp trim0 trim1 trim2 trim3 trim4 trim5 gsel0 gsel1 gsel2 mode out pd_rows rst_rows sh_rows halim_channel
xadc out 0 cap_cmim w=25.82u l=25.82u

* COLUMN SOURCE REPLICA
* The amplifier is simulated from its extracted layout, whose devices are
* renumbered, so the column source's saturation voltage is read from a copy of
* it (same size as xmcol in halim_cdsamp) held at the same gate and drain
* voltages. The copy has a supply of its own, so that it is not counted in
* the supply current, and draws nothing from the channel.
Vcolrep_supply colrep_vdd 0 {vdd}
Bcolrep_gate colrep_gate 0 V=v(xchannel.xamp.vbcol)
Bcolrep_drain colrep_drain 0 V=v(xchannel.col)
xcolrep colrep_drain colrep_gate colrep_vdd colrep_vdd sg13_hv_pmos w=48u l=2u ng=6

* TRIM LOGIC
* The readout reads at gain_code (0 to 3 for gains 1, 2, 4, 8) once the search,
* which always runs at gain 1, is done.
.param gain_code = 0
Vgain1 gain1_drive 0 {gain_code >= 2 ? vddl : 0}
Vgain0 gain0_drive 0 {(gain_code == 1 || gain_code == 3) ? vddl : 0}
* One threshold: with two, a rising clock passes through unknown, and Icarus
* counts 0->x and x->1 as two rising edges of the trim logic.
.model to_logic adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1e-10 fall_delay=1e-10
.model to_analog dac_bridge out_low=0 out_high={vddl} t_rise=2e-9 t_fall=2e-9
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/halim_ctrl.vvp"]
abridge_in [clk rst_n cmp mode gain1_drive gain0_drive] [d_clk d_rst_n d_cmp d_mode d_gain1 d_gain0] to_logic
actrl [d_clk d_rst_n d_cmp d_mode d_gain1 d_gain0] [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_gsel2 d_gsel1 d_gsel0 d_done] ctrl
abridge_out [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_gsel2 d_gsel1 d_gsel0 d_done]
+ [trim5_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive gsel2_drive gsel1_drive gsel0_drive done] to_analog
Rtrim5 trim5_drive trim5 1k
Rtrim4 trim4_drive trim4 1k
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k
Rgsel2 gsel2_drive gsel2 1k
Rgsel1 gsel1_drive gsel1 1k
Rgsel0 gsel0_drive gsel0 1k

.control
set num_threads=1
save out vmid pd0 pd1 xchannel.col cmp done trim0 trim1 trim2 trim3 trim4 trim5 vdd#branch vddl#branch
save @n.xcolrep.nsg13_hv_pmos[vdss]
tran 2n $&t_stop 0 20n

* SAMPLES
* A failed meas keeps the value it had, so every sample starts at a sentinel
* that the post script refuses.
let out_discard = 1e30
meas tran out_discard find v(out) at=$&t_discard_output
echo "raw out_discard $&out_discard"
let out_before = 1e30
meas tran out_before find v(out) at=$&t_search_decision1
echo "raw out_before $&out_before"
let out_trim1 = 1e30
meas tran out_trim1 find v(out) at=$&t_search_decision1
echo "raw out_trim1 $&out_trim1"
let out_trim2 = 1e30
meas tran out_trim2 find v(out) at=$&t_search_decision2
echo "raw out_trim2 $&out_trim2"
let out_trim3 = 1e30
meas tran out_trim3 find v(out) at=$&t_search_decision3
echo "raw out_trim3 $&out_trim3"
let out_trim4 = 1e30
meas tran out_trim4 find v(out) at=$&t_search_decision4
echo "raw out_trim4 $&out_trim4"
let out_trim5 = 1e30
meas tran out_trim5 find v(out) at=$&t_search_decision5
echo "raw out_trim5 $&out_trim5"
let out_trim6 = 1e30
meas tran out_trim6 find v(out) at=$&t_search_decision6
echo "raw out_trim6 $&out_trim6"
let out_offset = 1e30
meas tran out_offset find v(out) at=$&t_offset_output
echo "raw out_offset $&out_offset"
let out_read0 = 1e30
meas tran out_read0 find v(out) at=$&t_read0_output
echo "raw out_read0 $&out_read0"
let out_read1 = 1e30
meas tran out_read1 find v(out) at=$&t_read1_output
echo "raw out_read1 $&out_read1"
let out_min = 1e30
meas tran out_min min v(out) from=$&t_discard_start to=$&t_stop
echo "raw out_min $&out_min"
let out_max = 1e30
meas tran out_max max v(out) from=$&t_discard_start to=$&t_stop
echo "raw out_max $&out_max"
let vmid_level = 1e30
meas tran vmid_level find v(vmid) at=$&t_offset_output
echo "raw vmid_level $&vmid_level"
let col_dark = 1e30
meas tran col_dark find v(xchannel.col) at=$&t_offset_reset
echo "raw col_dark $&col_dark"
let pd0_start = 1e30
meas tran pd0_start find v(pd0) at=$&t_lit_exposure_start
echo "raw pd0_start $&pd0_start"
let pd0_end = 1e30
meas tran pd0_end find v(pd0) at=$&t_lit_exposure_end
echo "raw pd0_end $&pd0_end"
let pd1_start = 1e30
meas tran pd1_start find v(pd1) at=$&t_lit_exposure_start
echo "raw pd1_start $&pd1_start"
let pd1_end = 1e30
meas tran pd1_end find v(pd1) at=$&t_lit_exposure_end
echo "raw pd1_end $&pd1_end"
let trim0_level = 1e30
meas tran trim0_level find v(trim0) at=$&t_offset_output
echo "raw trim0_level $&trim0_level"
let trim1_level = 1e30
meas tran trim1_level find v(trim1) at=$&t_offset_output
echo "raw trim1_level $&trim1_level"
let trim2_level = 1e30
meas tran trim2_level find v(trim2) at=$&t_offset_output
echo "raw trim2_level $&trim2_level"
let trim3_level = 1e30
meas tran trim3_level find v(trim3) at=$&t_offset_output
echo "raw trim3_level $&trim3_level"
let trim4_level = 1e30
meas tran trim4_level find v(trim4) at=$&t_offset_output
echo "raw trim4_level $&trim4_level"
let trim5_level = 1e30
meas tran trim5_level find v(trim5) at=$&t_offset_output
echo "raw trim5_level $&trim5_level"
let done_level = 1e30
meas tran done_level find v(done) at=$&t_offset_output
echo "raw done_level $&done_level"
let column_source_vdsat = @n.xcolrep.nsg13_hv_pmos[vdss]
let col_source_vdsat = 1e30
meas tran col_source_vdsat find column_source_vdsat at=$&t_offset_reset
echo "raw col_source_vdsat $&col_source_vdsat"
let supply_a = 1e30
let current = -(vdd#branch + vddl#branch)
meas tran supply_a avg current from=$&t_offset_start to=$&t_offset_end
echo "raw supply_a $&supply_a"
echo "raw vdd $&vdd_value"
echo "raw vddl $&vddl_value"

wrdata channel_wave.data out
.endc
