huscal input leakage over a held conversion

* Cal plates as the macro wires them
.include "$ROOT/cells/huscal.spice"

* Levels at code centres near both ends of full scale
* The common mode sits at the bottom of its range, where the low input dips below VSS. That gave
* the largest error at ff, 125 C and 1.08 V before the cal plates sampled (0.080 LSB, against 0.058 at
* 0.5 V and 0.069 at 0.55 V).
.param incm=0.45
.param level={(1000.5/512-1)*vref}
.param lsb={vref/512}

* Supplies and reference
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFS VREFS 0 {vref}
RREF VREFS VREF 20
CREF VREF 0 200p

* Input sources, 1 kohm each
* Frame 1 samples the centre of code 1000 and frame 2 that of code 23. Each level arrives as
* tracking starts.
VSP VSP 0 PWL(0 {incm-level/2} 72.5n {incm-level/2} 72.6n {incm+level/2} 1072.5n {incm+level/2} 1072.6n {incm-level/2})
RSP VSP VINP 1k
VSN VSN 0 PWL(0 {incm+level/2} 72.5n {incm+level/2} 72.6n {incm-level/2} 1072.5n {incm-level/2} 1072.6n {incm+level/2})
RSN VSN VINN 1k

* Frame timing, standing for standard-cell outputs
* Edge 15 falls at 10 ns and 1010 ns. RST opens at edge 3 (260 ns and 1260 ns), SMP at edge 4.
VRST RSTS 0 PWL(0 0 10n 0 10.1n {vdd} 260n {vdd} 260.1n 0 1010n 0 1010.1n {vdd} 1260n {vdd} 1260.1n 0)
RRST RSTS RST 200
VPRE PRES 0 PWL(0 0 10n 0 10.1n {vdd} 72.5n {vdd} 72.6n 0 1010n 0 1010.1n {vdd} 1072.5n {vdd} 1072.6n 0)
RPRE PRES PRE 200
VSMP SMPS 0 PWL(0 0 72.5n 0 72.6n {vdd} 322.5n {vdd} 322.6n 0 1072.5n 0 1072.6n {vdd} 1322.5n {vdd} 1322.6n 0)
RSMP SMPS SMP 200
VHOLD HOLDS 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 322.5n 0 322.6n {vdd} 1010n {vdd} 1010.1n 0 1322.5n 0 1322.6n {vdd})
RHOLD HOLDS HOLD 200
VHI HIS 0 {vdd}
RHI HIS HI 200
VLO LOS 0 0
RLO LOS LO 200
VCLKC CLKCS 0 0
RCLKC CLKCS CLKC 200

* Final codes from edge 4 to edge 15 of each frame
* The plates take the frame's code at once and keep it, so X rests near VCM as at the end of a
* search. The comparator stays idle, with equal inputs, so its floating tail moves both sides alike.
* C9 falls for 10 ns near the end of each frame, on the P side in frame 1 and the N side in frame 2, so that
* X's weight against the plates is read from the extracted array at this corner. It returns before RST closes,
* so that the step puts no charge into VCM.
VDP10 DP10S 0 PWL(0 0 322.5n 0 322.6n {vdd} 990n {vdd} 990.1n 0 1000n 0 1000.1n {vdd} 1010n {vdd} 1010.1n 0)
RDP10 DP10S DP10 200
VDP9 DP9S 0 PWL(0 0 322.5n 0 322.6n {vdd} 1010n {vdd} 1010.1n 0)
RDP9 DP9S DP9 200
VDP8 DP8S 0 PWL(0 0 322.5n 0 322.6n {vdd} 1010n {vdd} 1010.1n 0)
RDP8 DP8S DP8 200
VDP7 DP7S 0 PWL(0 0 322.5n 0 322.6n {vdd} 1010n {vdd} 1010.1n 0)
RDP7 DP7S DP7 200
VDP6 DP6S 0 PWL(0 0 322.5n 0 322.6n {vdd} 1010n {vdd} 1010.1n 0)
RDP6 DP6S DP6 200
VDP5 DP5S 0 PWL(0 0 1322.5n 0 1322.6n {vdd} 2010n {vdd} 2010.1n 0)
RDP5 DP5S DP5 200
VDP4 DP4S 0 PWL(0 0 322.5n 0 322.6n {vdd} 1010n {vdd} 1010.1n 0)
RDP4 DP4S DP4 200
VDP3 DP3S 0 PWL(0 0 1322.5n 0 1322.6n {vdd} 2010n {vdd} 2010.1n 0)
RDP3 DP3S DP3 200
VDP2 DP2S 0 PWL(0 0 1322.5n 0 1322.6n {vdd} 2010n {vdd} 2010.1n 0)
RDP2 DP2S DP2 200
VDP1 DP1S 0 PWL(0 0 1322.5n 0 1322.6n {vdd} 2010n {vdd} 2010.1n 0)
RDP1 DP1S DP1 200
VDN10 DN10S 0 PWL(0 {vdd} 322.5n {vdd} 322.6n 0 1010n 0 1010.1n {vdd} 1990n {vdd} 1990.1n 0 2000n 0 2000.1n {vdd})
RDN10 DN10S DN10 200
VDN9 DN9S 0 PWL(0 {vdd} 322.5n {vdd} 322.6n 0 1010n 0 1010.1n {vdd})
RDN9 DN9S DN9 200
VDN8 DN8S 0 PWL(0 {vdd} 322.5n {vdd} 322.6n 0 1010n 0 1010.1n {vdd})
RDN8 DN8S DN8 200
VDN7 DN7S 0 PWL(0 {vdd} 322.5n {vdd} 322.6n 0 1010n 0 1010.1n {vdd})
RDN7 DN7S DN7 200
VDN6 DN6S 0 PWL(0 {vdd} 322.5n {vdd} 322.6n 0 1010n 0 1010.1n {vdd})
RDN6 DN6S DN6 200
VDN5 DN5S 0 PWL(0 {vdd} 1322.5n {vdd} 1322.6n 0 2010n 0 2010.1n {vdd})
RDN5 DN5S DN5 200
VDN4 DN4S 0 PWL(0 {vdd} 322.5n {vdd} 322.6n 0 1010n 0 1010.1n {vdd})
RDN4 DN4S DN4 200
VDN3 DN3S 0 PWL(0 {vdd} 1322.5n {vdd} 1322.6n 0 2010n 0 2010.1n {vdd})
RDN3 DN3S DN3 200
VDN2 DN2S 0 PWL(0 {vdd} 1322.5n {vdd} 1322.6n 0 2010n 0 2010.1n {vdd})
RDN2 DN2S DN2 200
VDN1 DN1S 0 PWL(0 {vdd} 1322.5n {vdd} 1322.6n 0 2010n 0 2010.1n {vdd})
RDN1 DN1S DN1 200

* Converter front end, both sides
* Every SEL is low, so each cal plate holds VSS through its driver and its off switch leaks from VINP, against
* the dummies on VINN.
XVCM VDD VSS VCM huscal_vcm
XBOOTP VDD VSS SMP VINP BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 huscal_boot
XBOOTN VDD VSS SMP VINN BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 huscal_boot
XSWP VDD VSS VREF VCM SMP RST HOLD PRE DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 LO
+ BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 XP KP huscal_cdac_sw
XSWN VDD VSS VREF VCM SMP RST HOLD PRE DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 HI
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 XN KN huscal_cdac_sw
XCAL VDD VSS VREF VINP VINN SMP RST LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ TP2 TP1 TP0 DP TN2 TN1 TN0 DN huscal_cal
XARRAY XP XN KP KN BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ DP DN TP2 TP1 TP0 TN2 TN1 TN0 VSS huscal_array
XCOMP VDD VSS XN XP CLKC DOUT huscal_comp

* Start the floating top plates near VCM
.ic v(xp)={0.6*vdd} v(xn)={0.6*vdd} v(kp)={0.6*vdd} v(kn)={0.6*vdd}

.save v(xp) v(xn) v(kp) v(kn) v(vsp) v(vsn) i(vsp) i(vsn)
+ v(bp10) v(bp9) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0)
+ v(bn10) v(bn9) v(bn8) v(bn7) v(bn6) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0)
.tran 100p 2010n

* Input current at the end of tracking, positive into the converter
* The common part is mostly VCM recovering from the precharge. Half the difference of the two
* sides is the leakage that turns into error.
.meas tran current_high_p_na avg par('-i(vsp)*1e9') from=240n to=258n
.meas tran current_high_n_na avg par('-i(vsn)*1e9') from=240n to=258n
.meas tran current_low_p_na avg par('-i(vsp)*1e9') from=1240n to=1258n
.meas tran current_low_n_na avg par('-i(vsn)*1e9') from=1240n to=1258n
.meas tran vinp_current_na param='max(abs(current_high_p_na), abs(current_low_p_na))'
.meas tran vinn_current_na param='max(abs(current_high_n_na), abs(current_low_n_na))'
.meas tran input_current_na param='max(vinp_current_na, vinn_current_na)'
.meas tran leakage_current_na param='max(abs(current_high_p_na-current_high_n_na), abs(current_low_p_na-current_low_n_na))/2'

* Weight of X against the plates, from the C9 steps
* C9 is half the main array. K floats with its charge held, so the step reads the weight that X has
* with K following it, which is the weight of any charge that X holds or loses.
.meas tran step_p_plate_start find v(bp10) at=989n
.meas tran step_p_plate_end find v(bp10) at=999n
.meas tran step_p_top_start find v(xp) at=989n
.meas tran step_p_top_end find v(xp) at=999n
.meas tran step_n_plate_start find v(bn10) at=1989n
.meas tran step_n_plate_end find v(bn10) at=1999n
.meas tran step_n_top_start find v(xn) at=1989n
.meas tran step_n_top_end find v(xn) at=1999n
.meas tran weight_x_p param='0.5*(step_p_plate_end-step_p_plate_start)/(step_p_top_end-step_p_top_start)'
.meas tran weight_x_n param='0.5*(step_n_plate_end-step_n_plate_start)/(step_n_top_end-step_n_top_start)'
.meas tran weight_x param='(weight_x_p+weight_x_n)/2'

* Sampled input, read from the plates at the sampling instant
* Every plate sits at the input and both top plates near VCM. K's own offset drops out, since its charge
* is held from the same instant.
.meas tran source_high find par('v(vsp)-v(vsn)') at=260n
.meas tran source_low find par('v(vsp)-v(vsn)') at=1260n
.meas tran plates_high find par('(512*(v(bp10)-v(bn10))+256*(v(bp9)-v(bn9))+128*(v(bp8)-v(bn8))+64*(v(bp7)-v(bn7))+32*(v(bp6)-v(bn6))+16*(v(bp5)-v(bn5))+8*(v(bp4)-v(bn4))+4*(v(bp3)-v(bn3))+2*(v(bp2)-v(bn2))+(v(bp1)-v(bn1))+(v(bp0)-v(bn0)))/1024') at=260n
.meas tran plates_low find par('(512*(v(bp10)-v(bn10))+256*(v(bp9)-v(bn9))+128*(v(bp8)-v(bn8))+64*(v(bp7)-v(bn7))+32*(v(bp6)-v(bn6))+16*(v(bp5)-v(bn5))+8*(v(bp4)-v(bn4))+4*(v(bp3)-v(bn3))+2*(v(bp2)-v(bn2))+(v(bp1)-v(bn1))+(v(bp0)-v(bn0)))/1024') at=1260n
.meas tran top_high find par('v(xp)-v(xn)') at=260n
.meas tran top_low find par('v(xp)-v(xn)') at=1260n
.meas tran sampled_high param='plates_high-weight_x*top_high'
.meas tran sampled_low param='plates_low-weight_x*top_low'

* Droop of the held charge, referred to the input
* The plates and VREF have settled by 380 ns and stand still until C9 steps, so any move of X is charge
* that leaked.
.meas tran top_high_start find par('v(xp)-v(xn)') at=380n
.meas tran top_high_end find par('v(xp)-v(xn)') at=985n
.meas tran top_low_start find par('v(xp)-v(xn)') at=1380n
.meas tran top_low_end find par('v(xp)-v(xn)') at=1985n
.meas tran droop_high_lsb param='-weight_x*(top_high_end-top_high_start)/lsb'
.meas tran droop_low_lsb param='-weight_x*(top_low_end-top_low_start)/lsb'

* Errors against the source, in LSB
.meas tran track_high_lsb param='(sampled_high-source_high)/lsb'
.meas tran track_low_lsb param='(sampled_low-source_low)/lsb'
.meas tran error_high_lsb param='track_high_lsb+droop_high_lsb'
.meas tran error_low_lsb param='track_low_lsb+droop_low_lsb'
.meas tran leakage_error_lsb param='max(abs(error_high_lsb), abs(error_low_lsb))'

.end
