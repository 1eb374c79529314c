huscal cal step against one main LSB

* Supplies
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFS VREFS 0 {vref}
RREF VREFS VREF 20
CREF VREF 0 200p

* Logic lines, standing for standard-cell outputs
VRST RSTS 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
RRST RSTS RST 200
VHI HIS 0 {vdd}
RHI HIS HI 200
VLO LOS 0 0
RLO LOS LO 200

* One main LSB at 40 ns
VDP0 DP0S 0 PWL(0 0 40n 0 40.1n {vdd})
RDP0 DP0S DP0 200
VDN0 DN0S 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
RDN0 DN0S DN0 200

* One cal unit of C5 at 80 ns, the other 14 units of its array at 120 ns
VCAL0 CAL0S 0 PWL(0 0 80n 0 80.1n {vdd})
RCAL0 CAL0S CAL0 200
VCALR CALRS 0 PWL(0 0 120n 0 120.1n {vdd})
RCALR CALRS CALR 200

* Both sides of the array at a mid code
XVCM VDD VSS VCM huscal_vcm
XSWP VDD VSS VREF VCM LO RST HI LO HI LO LO LO LO LO LO LO LO LO DP0
+ BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 XP KP huscal_cdac_sw
XSWN VDD VSS VREF VCM LO RST HI LO LO HI HI HI HI HI HI HI HI HI DN0
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 XN KN huscal_cdac_sw
XCALP VDD VSS VREF LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO CALR CALR CALR CAL0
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
XCOMP VDD VSS XN XP LO DOUT huscal_comp

* Start the floating plates at about VCM
.ic v(xp)={0.6*vdd} v(xn)={0.6*vdd} v(kp)={0.6*vdd} v(kn)={0.6*vdd}

.save v(xp) v(xn)
.tran 100p 160n

* Read the differential top plate before and after each step
.meas tran vd_start find par('v(xp)-v(xn)') at=38n
.meas tran vd_main find par('v(xp)-v(xn)') at=78n
.meas tran vd_unit find par('v(xp)-v(xn)') at=118n
.meas tran vd_full find par('v(xp)-v(xn)') at=158n
.meas tran lsb_mv param='(vd_main-vd_start)*1e3'
.meas tran cal_step_lsb param='(vd_unit-vd_main)/(vd_main-vd_start)'
.meas tran cal_full_lsb param='(vd_full-vd_main)/(vd_main-vd_start)'

.end
