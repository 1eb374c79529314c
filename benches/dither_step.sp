huscal dither plates against one cal unit

* Supplies
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFS VREFS 0 {vref}
RREF VREFS VREF 20
CREF VREF 0 200p

* Reset frames
* RST first rises at 10 ns, after the reset gate's capacitor has charged, and falls at 60, 210 and 310 ns.
VRST RSTS 0 PWL(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0 160n 0 160.1n {vdd} 210n {vdd} 210.1n 0
+ 260n 0 260.1n {vdd} 310n {vdd} 310.1n 0)
RRST RSTS RST 200
VHI HIS 0 {vdd}
RHI HIS HI 200
VLO LOS 0 0
RLO LOS LO 200

* Dither bits and one cal unit of C5
* In the first frame the bits and the cal unit step one by one while X floats. The bits stay high through the
* second reset, so the second frame releases with the whole word set, and they fall during the third reset.
VDTH0 DTH0S 0 PWL(0 0 80n 0 80.1n {vdd} 280n {vdd} 280.1n 0)
RDTH0 DTH0S DTH0 200
VDTH1 DTH1S 0 PWL(0 0 100n 0 100.1n {vdd} 280n {vdd} 280.1n 0)
RDTH1 DTH1S DTH1 200
VDTH2 DTH2S 0 PWL(0 0 120n 0 120.1n {vdd} 280n {vdd} 280.1n 0)
RDTH2 DTH2S DTH2 200
VCAL0 CAL0S 0 PWL(0 0 140n 0 140.1n {vdd} 180n {vdd} 180.1n 0)
RCAL0 CAL0S CAL0 200

* Both sides of the array at a mid code
XVCM VDD VSS VCM huscal_vcm
XSWP VDD VSS VREF VCM LO RST HI LO HI LO LO LO LO LO LO LO LO LO LO
+ BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 XP KP huscal_cdac_sw
XSWN VDD VSS VREF VCM LO RST HI LO LO HI HI HI HI HI HI HI HI HI HI
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 XN KN huscal_cdac_sw
XCALP VDD VSS VREF LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO CAL0
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ RST DTH2 DTH1 DTH0 TP2 TP1 TP0 DP huscal_cal_sw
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
.csparam vref=vref
.csparam vdd=vdd

.control
save v(xp) v(xn) v(vcm) v(dp) v(tp2) v(xswp.gr) v(xcalp.gd) v(xcalp.den)
tran 100p 330n

* Weigh each bit and the cal unit by its step while X floats
let vd = v(xp) - v(xn)
meas tran released find vd at=75n
meas tran after_0 find vd at=95n
meas tran after_1 find vd at=115n
meas tran after_2 find vd at=135n
meas tran after_cal find vd at=155n
let cal_step = after_cal - after_2
let dith_0_cal = (after_0 - released) / cal_step
let dith_1_cal = (after_1 - after_0) / cal_step
let dith_2_cal = (after_2 - after_1) / cal_step
print dith_0_cal dith_1_cal dith_2_cal

* Release with the word already set: the whole step lands on X
meas tran preset find vd at=225n
let preset_cal = (preset - released) / cal_step
let preset_gap_pct = abs(preset_cal / (dith_0_cal + dith_1_cal + dith_2_cal) - 1) * 100
print preset_cal preset_gap_pct

* Design weights: an eighth, a quarter and a half of a cal step
let dither_error_pct = max(max(abs(dith_0_cal / 0.125 - 1), abs(dith_1_cal / 0.25 - 1)), abs(dith_2_cal / 0.5 - 1)) * 100
print dither_error_pct

* D held by its switch with the word set, and its lowest and highest level over the run
meas tran held find v(dp) at=275n
let dither_reset_mv = abs(held) * 1e3
meas tran lowest min v(dp)
meas tran highest max v(dp)
let d_lowest_mv = lowest * 1e3
let d_highest_v = highest
print dither_reset_mv d_lowest_mv d_highest_v

* Order of the edges
* At RST falling, the X reset gate drops below VCM before the plates are enabled. At RST rising, the largest
* plate falls before the switch of D closes.
let half = vdd / 2
let gate_over = v(xswp.gr) - v(vcm)
let plate_half = vref / 2
meas tran t_x_open when gate_over=0 fall=1 from=60n
meas tran t_enable when v(xcalp.den)=$&half rise=1 from=60n
meas tran t_plate_low when v(tp2)=$&plate_half fall=1 from=160n
meas tran t_tied when v(xcalp.gd)=$&half rise=1 from=160n
let order_fall_ns = (t_enable - t_x_open) * 1e9
let order_rise_ns = (t_tied - t_plate_low) * 1e9
let dither_order_ns = min(order_fall_ns, order_rise_ns)
print order_fall_ns order_rise_ns dither_order_ns

* Largest voltage across the switch of D
let drain_gate = abs(v(dp) - v(xcalp.gd))
let drain_source = abs(v(dp))
meas tran stress_gate max drain_gate
meas tran stress_source max drain_source
let dither_stress_v = max(stress_gate, stress_source)
print dither_stress_v
.endc

.end
