huscal tracking of a full-scale step

* Cal plates as the macro wires them
.include "$ROOT/cells/huscal.spice"

* Supplies and reference
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFS VREFS 0 {vref}
RREF VREFS VREF 20
CREF VREF 0 200p

* Input sources, 1 kohm each
* The input jumps from minus to plus full scale at the top of the common-mode range as tracking
* starts, so VINP reaches 1.05 V and the N plates swing from VREF down to 0.05 V.
VSP VSP 0 PWL(0 0.05 72.5n 0.05 72.6n 1.05)
RSP VSP VINP 1k
VSN VSN 0 PWL(0 1.05 72.5n 1.05 72.6n 0.05)
RSN VSN VINN 1k

* Logic lines, standing for standard-cell outputs
* Edge 15 is at 10 ns and edge 0 at 72.5 ns. RST falls at edge 3 (260 ns), the sampling
* instant, and SMP at edge 4, where HOLD places the MSB trial. C8 moves at 350 ns on both sides, toward
* VCM, so that X's weight against the plates is read from the extracted array at this corner.
VRST RSTS 0 PWL(0 0 10n 0 10.1n {vdd} 260n {vdd} 260.1n 0)
RRST RSTS RST 200
VPRE PRES 0 PWL(0 0 10n 0 10.1n {vdd} 72.5n {vdd} 72.6n 0)
RPRE PRES PRE 200
VSMP SMPS 0 PWL(0 0 72.5n 0 72.6n {vdd} 322.5n {vdd} 322.6n 0)
RSMP SMPS SMP 200
VHOLD HOLDS 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 322.5n 0 322.6n {vdd})
RHOLD HOLDS HOLD 200
VMSBP MSBPS 0 PWL(0 0 322.5n 0 322.6n {vdd})
RMSBP MSBPS MSBP 200
VMSBN MSBNS 0 PWL(0 {vdd} 322.5n {vdd} 322.6n 0)
VC8P C8PS 0 PWL(0 0 350n 0 350.1n {vdd})
RC8P C8PS C8P 200
VC8N C8NS 0 PWL(0 {vdd} 350n {vdd} 350.1n 0)
RC8N C8NS C8N 200
RMSBN MSBNS MSBN 200
VHI HIS 0 {vdd}
RHI HIS HI 200
VLO LOS 0 0
RLO LOS LO 200
VCLKC CLKCS 0 0
RCLKC CLKCS CLKC 200

* Converter front end, both sides
* The previous code is 0 on the P side, so its plates start at VSS and the precharge of
* cycle 15 lifts them to VREF.
XVCM VDD VSS VCM huscal_vcm
XBOOTP VDD VSS SMP VINP BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 huscal_boot
XBOOTN VDD VSS SMP VINN BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 huscal_boot
XSWP VDD VSS VREF VCM SMP RST HOLD PRE MSBP C8P LO LO LO LO LO LO LO LO LO
+ BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 XP KP huscal_cdac_sw
XSWN VDD VSS VREF VCM SMP RST HOLD PRE MSBN C8N HI HI HI HI HI HI HI HI HI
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
XCOMP VDD VSS XP XN CLKC DOUT huscal_comp

* Start the floating top plates near VCM
.ic v(xp)={0.6*vdd} v(xn)={0.6*vdd} v(kp)={0.6*vdd} v(kn)={0.6*vdd}

.save v(xp) v(xn) v(kp) v(kn) v(vsp) v(vsn) v(vcm) v(vinp) v(vinn) v(xbootp.g) v(xbootn.g) v(xswp.gr) v(xswn.gr)
+ v(bp10) v(bp9) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0)
+ v(bn10) v(bn9) v(bn8) v(bn7) v(bn6) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0)
.tran 100p 385n

* Sample every plate pair and both top plates at the sampling instant
.meas tran db10 find par('v(bp10)-v(bn10)') at=260n
.meas tran db9 find par('v(bp9)-v(bn9)') at=260n
.meas tran db8 find par('v(bp8)-v(bn8)') at=260n
.meas tran db7 find par('v(bp7)-v(bn7)') at=260n
.meas tran db6 find par('v(bp6)-v(bn6)') at=260n
.meas tran db5 find par('v(bp5)-v(bn5)') at=260n
.meas tran db4 find par('v(bp4)-v(bn4)') at=260n
.meas tran db3 find par('v(bp3)-v(bn3)') at=260n
.meas tran db2 find par('v(bp2)-v(bn2)') at=260n
.meas tran db1 find par('v(bp1)-v(bn1)') at=260n
.meas tran db0 find par('v(bp0)-v(bn0)') at=260n
.meas tran dx find par('v(xp)-v(xn)') at=260n

* Weight of X against the plates, from the C8 step
* C8 is a quarter of the main array. K floats with its charge held, so the step reads the weight that X has
* with K following it, which is the weight of any charge that X holds.
.meas tran step_p_plate_start find v(bp9) at=349n
.meas tran step_p_plate_end find v(bp9) at=380n
.meas tran step_p_top_start find v(xp) at=349n
.meas tran step_p_top_end find v(xp) at=380n
.meas tran step_n_plate_start find v(bn9) at=349n
.meas tran step_n_plate_end find v(bn9) at=380n
.meas tran step_n_top_start find v(xn) at=349n
.meas tran step_n_top_end find v(xn) at=380n
.meas tran weight_x param='0.125*((step_p_plate_end-step_p_plate_start)/(step_p_top_end-step_p_top_start)+(step_n_plate_end-step_n_plate_start)/(step_n_top_end-step_n_top_start))'

* Weigh the sampled charge against the final input
* K's own offset drops out, since its charge is held from the same instant.
.meas tran plate_mean_v param='(512*db10 + 256*db9 + 128*db8 + 64*db7 + 32*db6 + 16*db5 + 8*db4 + 4*db3 + 2*db2 + 1*db1 + 1*db0)/1024'
.meas tran source_v find par('v(vsp)-v(vsn)') at=260n
.meas tran error_v param='plate_mean_v - source_v - weight_x*dx'
.meas tran settle_lsb param='abs(error_v)/(vref/512)'

* Find the largest gate voltage against each terminal
.meas tran sample_stress_p max par('max(max(max(max(max(max(max(max(max(max(max(abs(v(xbootp.g)-v(vinp)),abs(v(xbootp.g)-v(bp10))),abs(v(xbootp.g)-v(bp9))),abs(v(xbootp.g)-v(bp8))),abs(v(xbootp.g)-v(bp7))),abs(v(xbootp.g)-v(bp6))),abs(v(xbootp.g)-v(bp5))),abs(v(xbootp.g)-v(bp4))),abs(v(xbootp.g)-v(bp3))),abs(v(xbootp.g)-v(bp2))),abs(v(xbootp.g)-v(bp1))),abs(v(xbootp.g)-v(bp0)))')
.meas tran sample_stress_n max par('max(max(max(max(max(max(max(max(max(max(max(abs(v(xbootn.g)-v(vinn)),abs(v(xbootn.g)-v(bn10))),abs(v(xbootn.g)-v(bn9))),abs(v(xbootn.g)-v(bn8))),abs(v(xbootn.g)-v(bn7))),abs(v(xbootn.g)-v(bn6))),abs(v(xbootn.g)-v(bn5))),abs(v(xbootn.g)-v(bn4))),abs(v(xbootn.g)-v(bn3))),abs(v(xbootn.g)-v(bn2))),abs(v(xbootn.g)-v(bn1))),abs(v(xbootn.g)-v(bn0)))')
.meas tran reset_stress_p max par('max(max(abs(v(xswp.gr)-v(vcm)),abs(v(xswp.gr)-v(xp))),abs(v(xswp.gr)-v(kp)))')
.meas tran reset_stress_n max par('max(max(abs(v(xswn.gr)-v(vcm)),abs(v(xswn.gr)-v(xn))),abs(v(xswn.gr)-v(kn)))')
.meas tran gate_stress_v param='max(max(sample_stress_p, sample_stress_n), max(reset_stress_p, reset_stress_n))'

.end
