* huscal SAR logic, cosimulated

.model sar_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=200p

.subckt huscal_ctrl
+ CLK RST_N MEAS MSEL2 MSEL1 MSEL0 DOUT T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6
+ T5 T4 T3 T2 T1 T0 SMP RST HOLD PRE CLKC DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN10 DN9 DN8 DN7 DN6 DN5
+ DN4 DN3 DN2 DN1 DN0 CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10 CALP9 CALP8 CALP7
+ CALP6 CALP5 CALP4 CALP3 CALP2 CALP1 CALP0 CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11
+ CALN10 CALN9 CALN8 CALN7 CALN6 CALN5 CALN4 CALN3 CALN2 CALN1 CALN0 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3
+ DATA2 DATA1 DATA0 DVALID RA4 RA3 RA2 RA1 RA0 RB4 RB3 RB2 RB1 RB0 MD5 MD4 MD3 MD2 MD1 MD0 MC4 MC3 MC2 MC1 MC0
+ MDONE

* Input pins
* The thresholds sit at half the supply, with 30 ps for the input buffer.
ainputs [
+ CLK RST_N MEAS MSEL2 MSEL1 MSEL0 DOUT T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6
+ T5 T4 T3 T2 T1 T0
+ ] [
+ d_clk d_rst_n d_meas d_msel2 d_msel1 d_msel0 d_dout d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16
+ d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ ] huscal_input
.model huscal_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=30p fall_delay=30p

* Register logic
* d_cosim numbers each vector from its most significant bit, so the pins are listed from bit 31 and bit 99 down.
* The delay parameter gives every output its clock-to-output delay.
alogic [
+ d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6
+ d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_dout d_msel2 d_msel1 d_msel0 d_meas d_rst_n d_clk
+ ] [
+ d_mdone d_mc4 d_mc3 d_mc2 d_mc1 d_mc0 d_md5 d_md4 d_md3 d_md2 d_md1 d_md0 d_rb4 d_rb3 d_rb2 d_rb1 d_rb0 d_ra4
+ d_ra3 d_ra2 d_ra1 d_ra0 d_dvalid d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1
+ d_data0 d_caln19 d_caln18 d_caln17 d_caln16 d_caln15 d_caln14 d_caln13 d_caln12 d_caln11 d_caln10 d_caln9
+ d_caln8 d_caln7 d_caln6 d_caln5 d_caln4 d_caln3 d_caln2 d_caln1 d_caln0 d_calp19 d_calp18 d_calp17 d_calp16
+ d_calp15 d_calp14 d_calp13 d_calp12 d_calp11 d_calp10 d_calp9 d_calp8 d_calp7 d_calp6 d_calp5 d_calp4 d_calp3
+ d_calp2 d_calp1 d_calp0 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_dp10 d_dp9 d_dp8
+ d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_clkc d_pre d_hold d_rst d_smp
+ ] sar_ctrl_cosim

* Output pins
aoutputs [
+ d_smp d_rst d_hold d_pre d_clkc d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn10
+ d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_calp19 d_calp18 d_calp17 d_calp16 d_calp15
+ d_calp14 d_calp13 d_calp12 d_calp11 d_calp10 d_calp9 d_calp8 d_calp7 d_calp6 d_calp5 d_calp4 d_calp3 d_calp2
+ d_calp1 d_calp0 d_caln19 d_caln18 d_caln17 d_caln16 d_caln15 d_caln14 d_caln13 d_caln12 d_caln11 d_caln10
+ d_caln9 d_caln8 d_caln7 d_caln6 d_caln5 d_caln4 d_caln3 d_caln2 d_caln1 d_caln0 d_data9 d_data8 d_data7
+ d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_dvalid d_ra4 d_ra3 d_ra2 d_ra1 d_ra0 d_rb4 d_rb3
+ d_rb2 d_rb1 d_rb0 d_md5 d_md4 d_md3 d_md2 d_md1 d_md0 d_mc4 d_mc3 d_mc2 d_mc1 d_mc0 d_mdone
+ ] [
+ SMP RST HOLD PRE CLKC DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1
+ DN0 CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10 CALP9 CALP8 CALP7 CALP6 CALP5 CALP4
+ CALP3 CALP2 CALP1 CALP0 CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11 CALN10 CALN9 CALN8
+ CALN7 CALN6 CALN5 CALN4 CALN3 CALN2 CALN1 CALN0 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0
+ DVALID RA4 RA3 RA2 RA1 RA0 RB4 RB3 RB2 RB1 RB0 MD5 MD4 MD3 MD2 MD1 MD0 MC4 MC3 MC2 MC1 MC0 MDONE
+ ] huscal_output
.model huscal_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends huscal_ctrl
