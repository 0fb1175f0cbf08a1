.subckt halim_channel vdd vddl vss vmid pd0 pd1 rst0 rst1 sh0 sh1 plate0 plate1 rs0_n rs1_n
+ phi_rst phi_col strobe cmp trim0 trim1 trim2 trim3 trim4 trim5 gsel0 gsel1 gsel2 mode out pd_rows rst_rows sh_rows

* BIAS
xbias vdd vss vbn vbl vbp vbnc vbpc vbt halim_bias

* PIXELS AND COLUMN
xpix0 vdd vss pd0 vmid rst0 sh0 plate0 rs0_n col vbl vbt halim_pixel
xpix1 vdd vss pd1 vmid rst1 sh1 plate1 rs1_n col vbl vbt halim_pixel
xcolumn col vdd vss vbl vbt vmid rst_rows sh_rows pd_rows halim_column

* CHARGE AMPLIFIER AND TRIM
xamp vdd vss col out sum vmid phi_rst phi_col gsel0_hv gsel1_hv gsel2_hv vbn vbp vbnc vbpc halim_cdsamp
xdac vdd vss sum vmid phi_rst trim0_hv trim1_hv trim2_hv trim3_hv trim4_hv trim5_hv mode_hv halim_trimdac
xout_wire out vss cparasitic c=150f

* COMPARATOR
xcmp vdd vss out vmid strobe decision halim_comparator
xlsdn vdd vddl vss decision decision_lv halim_lsdn
xcmp_buf cmp decision_lv vddl vss sg13g2_buf_1

* LOGIC INPUTS
xtrim0_buf trim0_lv trim0 vddl vss sg13g2_buf_1
xtrim1_buf trim1_lv trim1 vddl vss sg13g2_buf_1
xtrim2_buf trim2_lv trim2 vddl vss sg13g2_buf_1
xtrim3_buf trim3_lv trim3 vddl vss sg13g2_buf_1
xtrim4_buf trim4_lv trim4 vddl vss sg13g2_buf_1
xtrim5_buf trim5_lv trim5 vddl vss sg13g2_buf_1
xgsel0_buf gsel0_lv gsel0 vddl vss sg13g2_buf_1
xgsel1_buf gsel1_lv gsel1 vddl vss sg13g2_buf_1
xgsel2_buf gsel2_lv gsel2 vddl vss sg13g2_buf_1
xmode_buf mode_lv mode vddl vss sg13g2_buf_1
xtrim0_ls vdd vddl vss trim0_lv trim0_hv halim_lsup
xtrim1_ls vdd vddl vss trim1_lv trim1_hv halim_lsup
xtrim2_ls vdd vddl vss trim2_lv trim2_hv halim_lsup
xtrim3_ls vdd vddl vss trim3_lv trim3_hv halim_lsup
xtrim4_ls vdd vddl vss trim4_lv trim4_hv halim_lsup
xtrim5_ls vdd vddl vss trim5_lv trim5_hv halim_lsup
xgsel0_ls vdd vddl vss gsel0_lv gsel0_hv halim_lsup
xgsel1_ls vdd vddl vss gsel1_lv gsel1_hv halim_lsup
xgsel2_ls vdd vddl vss gsel2_lv gsel2_hv halim_lsup
xmode_ls vdd vddl vss mode_lv mode_hv halim_lsup
.ends halim_channel
