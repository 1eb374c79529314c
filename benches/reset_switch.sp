huscal reset switch on-resistance

* Supplies
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFS VREFS 0 {vref}
RREF VREFS VREF 20
CREF VREF 0 200p

* Logic lines, standing for standard-cell outputs
VRST RSTS 0 PWL(0 0 10n 0 10.1n {vdd})
RRST RSTS RST 200
VHI HIS 0 {vdd}
RHI HIS HI 200
VLO LOS 0 0
RLO LOS LO 200

* Common-mode source and both sides of the array
* The P side holds a mid code and the N side its complement, as in a bit cycle.
XVCM VDD VSS VCM huscal_vcm
XSWP VDD VSS VREF VCM LO RST HI LO HI LO LO LO LO LO LO LO LO LO LO
+ BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 XP KP huscal_cdac_sw
XSWN VDD VSS VREF VCM LO RST HI LO LO HI HI HI HI HI HI HI HI HI HI
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 XN KN huscal_cdac_sw
XCALP VDD VSS VREF LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ RST LO LO LO TP2 TP1 TP0 DP huscal_cal_sw
XCALN VDD VSS VREF LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ RST LO LO LO TN2 TN1 TN0 DN huscal_cal_sw
XARRAY XP XN KP KN BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ DP DN TP2 TP1 TP0 TN2 TN1 TN0 VSS huscal_array
XCOMP VDD VSS XP XN LO DOUT huscal_comp

* Test current through the X switch
* The same current leaves VCM through a second source, so VCM itself does not move. The
* current reverses halfway, and the difference of the two drops cancels any offset or leakage.
ITX 0 XP PWL(0 0 60n 0 61n 10u 160n 10u 162n -10u 260n -10u)
ITV VCM 0 PWL(0 0 60n 0 61n 10u 160n 10u 162n -10u 260n -10u)

* Start the floating plates at about VCM
.ic v(xp)={0.6*vdd} v(xn)={0.6*vdd} v(kp)={0.6*vdd} v(kn)={0.6*vdd}

.save v(xp) v(vcm) v(xswp.gr)
.tran 100p 262n

* Measure the drop in both directions
.meas tran drop_forward find par('v(xp)-v(vcm)') at=158n
.meas tran drop_reverse find par('v(xp)-v(vcm)') at=258n
.meas tran ron_ohm param='(drop_forward-drop_reverse)/20u'
.meas tran vcm_v find v(vcm) at=258n
.meas tran gr_boost_v find par('v(xswp.gr)-v(vcm)') at=258n

.end
