* huscal logic, cosimulated

* Verilated huscal_logic, built by make cosim
.model huscal_logic_cosim d_cosim simulation="$ROOT/build/cosim/huscal_cosim.so" delay=200p

.subckt huscal_logic
+ CLK RST_N TRIM_MODE TI24 TI23 TI22 TI21 TI20 TI19 TI18 TI17 TI16 TI15 TI14 TI13 TI12 TI11 TI10 TI9 TI8 TI7 TI6 TI5
+ TI4 TI3 TI2 TI1 TI0 DOUT SMP RST HOLD PRE CLKC DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN10 DN9 DN8 DN7 DN6 DN5
+ DN4 DN3 DN2 DN1 DN0 CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10 CALP9 CALP8 CALP7 CALP6
+ CALP5 CALP4 CALP3 CALP2 CALP1 CALP0 CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11 CALN10 CALN9
+ CALN8 CALN7 CALN6 CALN5 CALN4 CALN3 CALN2 CALN1 CALN0 SELP19 SELP18 SELP17 SELP16 SELP15 SELP14 SELP13 SELP12 SELP11
+ SELP10 SELP9 SELP8 SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0 SELN19 SELN18 SELN17 SELN16 SELN15 SELN14 SELN13
+ SELN12 SELN11 SELN10 SELN9 SELN8 SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4
+ DATA3 DATA2 DATA1 DATA0 DVALID TO24 TO23 TO22 TO21 TO20 TO19 TO18 TO17 TO16 TO15 TO14 TO13 TO12 TO11 TO10 TO9 TO8
+ TO7 TO6 TO5 TO4 TO3 TO2 TO1 TO0 TDONE DTH0 DTH1 DTH2

* Input pins
* The thresholds sit at half the supply, with 30 ps for the input buffer.
ainputs [
+ CLK RST_N TRIM_MODE DOUT TI24 TI23 TI22 TI21 TI20 TI19 TI18 TI17 TI16 TI15 TI14 TI13 TI12 TI11 TI10 TI9 TI8 TI7
+ TI6 TI5 TI4 TI3 TI2 TI1 TI0
+ ] [
+ d_clk d_rst_n d_trim_mode d_dout d_ti24 d_ti23 d_ti22 d_ti21 d_ti20 d_ti19 d_ti18 d_ti17 d_ti16 d_ti15 d_ti14
+ d_ti13 d_ti12 d_ti11 d_ti10 d_ti9 d_ti8 d_ti7 d_ti6 d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0
+ ] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=30p fall_delay=30p

* Register logic
* d_cosim numbers each vector from its most significant bit, so the pins are listed from bit 28 and bit 146 down.
* The delay parameter gives every output its clock-to-output delay.
alogic [
+ d_ti24 d_ti23 d_ti22 d_ti21 d_ti20 d_ti19 d_ti18 d_ti17 d_ti16 d_ti15 d_ti14 d_ti13 d_ti12 d_ti11 d_ti10 d_ti9
+ d_ti8 d_ti7 d_ti6 d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_dout d_trim_mode d_rst_n d_clk
+ ] [
+ d_dth2 d_dth1 d_dth0 d_seln19 d_seln18 d_seln17 d_seln16 d_seln15 d_seln14 d_seln13 d_seln12 d_seln11 d_seln10
+ d_seln9 d_seln8 d_seln7 d_seln6 d_seln5 d_seln4 d_seln3 d_seln2 d_seln1 d_seln0 d_selp19 d_selp18 d_selp17 d_selp16
+ d_selp15 d_selp14 d_selp13 d_selp12 d_selp11 d_selp10 d_selp9 d_selp8 d_selp7 d_selp6 d_selp5 d_selp4 d_selp3
+ d_selp2 d_selp1 d_selp0 d_tdone d_to24 d_to23 d_to22 d_to21 d_to20 d_to19 d_to18 d_to17 d_to16 d_to15 d_to14 d_to13
+ d_to12 d_to11 d_to10 d_to9 d_to8 d_to7 d_to6 d_to5 d_to4 d_to3 d_to2 d_to1 d_to0 d_dvalid d_data9 d_data8 d_data7
+ d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_caln19 d_caln18 d_caln17 d_caln16 d_caln15 d_caln14
+ d_caln13 d_caln12 d_caln11 d_caln10 d_caln9 d_caln8 d_caln7 d_caln6 d_caln5 d_caln4 d_caln3 d_caln2 d_caln1 d_caln0
+ d_calp19 d_calp18 d_calp17 d_calp16 d_calp15 d_calp14 d_calp13 d_calp12 d_calp11 d_calp10 d_calp9 d_calp8 d_calp7
+ d_calp6 d_calp5 d_calp4 d_calp3 d_calp2 d_calp1 d_calp0 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1
+ d_dn0 d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_clkc d_pre d_hold d_rst d_smp
+ ] huscal_logic_cosim

* Output pins
aoutputs [
+ d_smp d_rst d_hold d_pre d_clkc d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn10 d_dn9
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_calp19 d_calp18 d_calp17 d_calp16 d_calp15 d_calp14 d_calp13
+ d_calp12 d_calp11 d_calp10 d_calp9 d_calp8 d_calp7 d_calp6 d_calp5 d_calp4 d_calp3 d_calp2 d_calp1 d_calp0 d_caln19
+ d_caln18 d_caln17 d_caln16 d_caln15 d_caln14 d_caln13 d_caln12 d_caln11 d_caln10 d_caln9 d_caln8 d_caln7 d_caln6
+ d_caln5 d_caln4 d_caln3 d_caln2 d_caln1 d_caln0 d_selp19 d_selp18 d_selp17 d_selp16 d_selp15 d_selp14 d_selp13
+ d_selp12 d_selp11 d_selp10 d_selp9 d_selp8 d_selp7 d_selp6 d_selp5 d_selp4 d_selp3 d_selp2 d_selp1 d_selp0 d_seln19
+ d_seln18 d_seln17 d_seln16 d_seln15 d_seln14 d_seln13 d_seln12 d_seln11 d_seln10 d_seln9 d_seln8 d_seln7 d_seln6
+ d_seln5 d_seln4 d_seln3 d_seln2 d_seln1 d_seln0 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2
+ d_data1 d_data0 d_dvalid d_to24 d_to23 d_to22 d_to21 d_to20 d_to19 d_to18 d_to17 d_to16 d_to15 d_to14 d_to13 d_to12
+ d_to11 d_to10 d_to9 d_to8 d_to7 d_to6 d_to5 d_to4 d_to3 d_to2 d_to1 d_to0 d_tdone d_dth2 d_dth1 d_dth0
+ ] [
+ SMP RST HOLD PRE CLKC DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10 CALP9 CALP8 CALP7 CALP6 CALP5 CALP4 CALP3
+ CALP2 CALP1 CALP0 CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11 CALN10 CALN9 CALN8 CALN7 CALN6
+ CALN5 CALN4 CALN3 CALN2 CALN1 CALN0 SELP19 SELP18 SELP17 SELP16 SELP15 SELP14 SELP13 SELP12 SELP11 SELP10 SELP9
+ SELP8 SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0 SELN19 SELN18 SELN17 SELN16 SELN15 SELN14 SELN13 SELN12 SELN11
+ SELN10 SELN9 SELN8 SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2
+ DATA1 DATA0 DVALID TO24 TO23 TO22 TO21 TO20 TO19 TO18 TO17 TO16 TO15 TO14 TO13 TO12 TO11 TO10 TO9 TO8 TO7 TO6 TO5
+ TO4 TO3 TO2 TO1 TO0 TDONE DTH2 DTH1 DTH0
+ ] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends huscal_logic
