huscal cal plates sampled against driven

* Cal plates as the macro wires them
.include "$ROOT/cells/huscal.spice"

* Bits to weigh
* A block run may split the bits over several runs.
.param first_bit=0 last_bit=19
.csparam first_bit=first_bit
.csparam last_bit=last_bit

* Frame timing
* Each bit takes two frames from start(b), one at each input level, with SELP_b and SELN_b high over both.
* SMP and RST rise as a frame starts, RST falls after the 187.5 ns of tracking, SMP 12.5 ns later, and the
* drivers then take the plates low. In the second frame CAL_b lifts the plates to VREF. One frame with no
* plate selected comes first, since the first reset moves VCM from its operating point. A bit outside the
* range starts after the run ends.
.param t0=277.5n frame=257.5n track=187.5n smpgap=12.5n read=40n lift=41n driven=65n
.func start(b) {t0+2*((b >= first_bit) ? (b-first_bit) : (40+b))*frame}
.csparam t0=t0
.csparam frame=frame
.csparam track=track
.csparam read=read
.csparam driven=driven

* Input levels about a 0.5 V common mode
* VINP's first level sits where both devices of a sampling switch are weakest at ss_cold.
.param vcommon=0.5 vdiffa=0.1 vdiffb=-0.9
.param vpa={vcommon+vdiffa/2} vpb={vcommon+vdiffb/2} vna={vcommon-vdiffa/2} vnb={vcommon-vdiffb/2}

* Supplies and reference
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFS VREFS 0 {vref}
RREF VREFS VREF 20
CREF VREF 0 200p

* Input sources, 1 kohm each
* The level changes 4 ns before each frame starts, while every switch is open.
VSP VSP 0 PULSE({vpa} {vpb} {t0+frame-4n} 1n 1n {frame-1n} {2*frame})
RSP VSP VINP 1k
VSN VSN 0 PULSE({vna} {vnb} {t0+frame-4n} 1n 1n {frame-1n} {2*frame})
RSN VSN VINN 1k

* Logic lines, standing for standard-cell outputs
VRST RSTS 0 PULSE(0 {vdd} {t0-frame} 100p 100p {track-100p} {frame})
RRST RSTS RST 200
VSMP SMPS 0 PULSE(0 {vdd} {t0-frame} 100p 100p {track+smpgap-100p} {frame})
RSMP SMPS SMP 200
VHI HIS 0 {vdd}
RHI HIS HI 200
VLO LOS 0 0
RLO LOS LO 200

* Sampling selects, one bit at a time on both sides
VSEL0 sel0s 0 PWL(0 0 {start(0)} 0 {start(0)+100p} {vdd} {start(0)+2*frame} {vdd} {start(0)+2*frame+100p} 0)
RSELP0 sel0s selp0 200
RSELN0 sel0s seln0 200
VSEL1 sel1s 0 PWL(0 0 {start(1)} 0 {start(1)+100p} {vdd} {start(1)+2*frame} {vdd} {start(1)+2*frame+100p} 0)
RSELP1 sel1s selp1 200
RSELN1 sel1s seln1 200
VSEL2 sel2s 0 PWL(0 0 {start(2)} 0 {start(2)+100p} {vdd} {start(2)+2*frame} {vdd} {start(2)+2*frame+100p} 0)
RSELP2 sel2s selp2 200
RSELN2 sel2s seln2 200
VSEL3 sel3s 0 PWL(0 0 {start(3)} 0 {start(3)+100p} {vdd} {start(3)+2*frame} {vdd} {start(3)+2*frame+100p} 0)
RSELP3 sel3s selp3 200
RSELN3 sel3s seln3 200
VSEL4 sel4s 0 PWL(0 0 {start(4)} 0 {start(4)+100p} {vdd} {start(4)+2*frame} {vdd} {start(4)+2*frame+100p} 0)
RSELP4 sel4s selp4 200
RSELN4 sel4s seln4 200
VSEL5 sel5s 0 PWL(0 0 {start(5)} 0 {start(5)+100p} {vdd} {start(5)+2*frame} {vdd} {start(5)+2*frame+100p} 0)
RSELP5 sel5s selp5 200
RSELN5 sel5s seln5 200
VSEL6 sel6s 0 PWL(0 0 {start(6)} 0 {start(6)+100p} {vdd} {start(6)+2*frame} {vdd} {start(6)+2*frame+100p} 0)
RSELP6 sel6s selp6 200
RSELN6 sel6s seln6 200
VSEL7 sel7s 0 PWL(0 0 {start(7)} 0 {start(7)+100p} {vdd} {start(7)+2*frame} {vdd} {start(7)+2*frame+100p} 0)
RSELP7 sel7s selp7 200
RSELN7 sel7s seln7 200
VSEL8 sel8s 0 PWL(0 0 {start(8)} 0 {start(8)+100p} {vdd} {start(8)+2*frame} {vdd} {start(8)+2*frame+100p} 0)
RSELP8 sel8s selp8 200
RSELN8 sel8s seln8 200
VSEL9 sel9s 0 PWL(0 0 {start(9)} 0 {start(9)+100p} {vdd} {start(9)+2*frame} {vdd} {start(9)+2*frame+100p} 0)
RSELP9 sel9s selp9 200
RSELN9 sel9s seln9 200
VSEL10 sel10s 0 PWL(0 0 {start(10)} 0 {start(10)+100p} {vdd} {start(10)+2*frame} {vdd} {start(10)+2*frame+100p} 0)
RSELP10 sel10s selp10 200
RSELN10 sel10s seln10 200
VSEL11 sel11s 0 PWL(0 0 {start(11)} 0 {start(11)+100p} {vdd} {start(11)+2*frame} {vdd} {start(11)+2*frame+100p} 0)
RSELP11 sel11s selp11 200
RSELN11 sel11s seln11 200
VSEL12 sel12s 0 PWL(0 0 {start(12)} 0 {start(12)+100p} {vdd} {start(12)+2*frame} {vdd} {start(12)+2*frame+100p} 0)
RSELP12 sel12s selp12 200
RSELN12 sel12s seln12 200
VSEL13 sel13s 0 PWL(0 0 {start(13)} 0 {start(13)+100p} {vdd} {start(13)+2*frame} {vdd} {start(13)+2*frame+100p} 0)
RSELP13 sel13s selp13 200
RSELN13 sel13s seln13 200
VSEL14 sel14s 0 PWL(0 0 {start(14)} 0 {start(14)+100p} {vdd} {start(14)+2*frame} {vdd} {start(14)+2*frame+100p} 0)
RSELP14 sel14s selp14 200
RSELN14 sel14s seln14 200
VSEL15 sel15s 0 PWL(0 0 {start(15)} 0 {start(15)+100p} {vdd} {start(15)+2*frame} {vdd} {start(15)+2*frame+100p} 0)
RSELP15 sel15s selp15 200
RSELN15 sel15s seln15 200
VSEL16 sel16s 0 PWL(0 0 {start(16)} 0 {start(16)+100p} {vdd} {start(16)+2*frame} {vdd} {start(16)+2*frame+100p} 0)
RSELP16 sel16s selp16 200
RSELN16 sel16s seln16 200
VSEL17 sel17s 0 PWL(0 0 {start(17)} 0 {start(17)+100p} {vdd} {start(17)+2*frame} {vdd} {start(17)+2*frame+100p} 0)
RSELP17 sel17s selp17 200
RSELN17 sel17s seln17 200
VSEL18 sel18s 0 PWL(0 0 {start(18)} 0 {start(18)+100p} {vdd} {start(18)+2*frame} {vdd} {start(18)+2*frame+100p} 0)
RSELP18 sel18s selp18 200
RSELN18 sel18s seln18 200
VSEL19 sel19s 0 PWL(0 0 {start(19)} 0 {start(19)+100p} {vdd} {start(19)+2*frame} {vdd} {start(19)+2*frame+100p} 0)
RSELP19 sel19s selp19 200
RSELN19 sel19s seln19 200

* Cal drives, high in the second frame of each bit after its read
VCAL0 cal0s 0 PWL(0 0 {start(0)+frame+track+lift} 0 {start(0)+frame+track+lift+100p} {vdd} {start(0)+2*frame} {vdd} {start(0)+2*frame+100p} 0)
RCALP0 cal0s calp0 200
RCALN0 cal0s caln0 200
VCAL1 cal1s 0 PWL(0 0 {start(1)+frame+track+lift} 0 {start(1)+frame+track+lift+100p} {vdd} {start(1)+2*frame} {vdd} {start(1)+2*frame+100p} 0)
RCALP1 cal1s calp1 200
RCALN1 cal1s caln1 200
VCAL2 cal2s 0 PWL(0 0 {start(2)+frame+track+lift} 0 {start(2)+frame+track+lift+100p} {vdd} {start(2)+2*frame} {vdd} {start(2)+2*frame+100p} 0)
RCALP2 cal2s calp2 200
RCALN2 cal2s caln2 200
VCAL3 cal3s 0 PWL(0 0 {start(3)+frame+track+lift} 0 {start(3)+frame+track+lift+100p} {vdd} {start(3)+2*frame} {vdd} {start(3)+2*frame+100p} 0)
RCALP3 cal3s calp3 200
RCALN3 cal3s caln3 200
VCAL4 cal4s 0 PWL(0 0 {start(4)+frame+track+lift} 0 {start(4)+frame+track+lift+100p} {vdd} {start(4)+2*frame} {vdd} {start(4)+2*frame+100p} 0)
RCALP4 cal4s calp4 200
RCALN4 cal4s caln4 200
VCAL5 cal5s 0 PWL(0 0 {start(5)+frame+track+lift} 0 {start(5)+frame+track+lift+100p} {vdd} {start(5)+2*frame} {vdd} {start(5)+2*frame+100p} 0)
RCALP5 cal5s calp5 200
RCALN5 cal5s caln5 200
VCAL6 cal6s 0 PWL(0 0 {start(6)+frame+track+lift} 0 {start(6)+frame+track+lift+100p} {vdd} {start(6)+2*frame} {vdd} {start(6)+2*frame+100p} 0)
RCALP6 cal6s calp6 200
RCALN6 cal6s caln6 200
VCAL7 cal7s 0 PWL(0 0 {start(7)+frame+track+lift} 0 {start(7)+frame+track+lift+100p} {vdd} {start(7)+2*frame} {vdd} {start(7)+2*frame+100p} 0)
RCALP7 cal7s calp7 200
RCALN7 cal7s caln7 200
VCAL8 cal8s 0 PWL(0 0 {start(8)+frame+track+lift} 0 {start(8)+frame+track+lift+100p} {vdd} {start(8)+2*frame} {vdd} {start(8)+2*frame+100p} 0)
RCALP8 cal8s calp8 200
RCALN8 cal8s caln8 200
VCAL9 cal9s 0 PWL(0 0 {start(9)+frame+track+lift} 0 {start(9)+frame+track+lift+100p} {vdd} {start(9)+2*frame} {vdd} {start(9)+2*frame+100p} 0)
RCALP9 cal9s calp9 200
RCALN9 cal9s caln9 200
VCAL10 cal10s 0 PWL(0 0 {start(10)+frame+track+lift} 0 {start(10)+frame+track+lift+100p} {vdd} {start(10)+2*frame} {vdd} {start(10)+2*frame+100p} 0)
RCALP10 cal10s calp10 200
RCALN10 cal10s caln10 200
VCAL11 cal11s 0 PWL(0 0 {start(11)+frame+track+lift} 0 {start(11)+frame+track+lift+100p} {vdd} {start(11)+2*frame} {vdd} {start(11)+2*frame+100p} 0)
RCALP11 cal11s calp11 200
RCALN11 cal11s caln11 200
VCAL12 cal12s 0 PWL(0 0 {start(12)+frame+track+lift} 0 {start(12)+frame+track+lift+100p} {vdd} {start(12)+2*frame} {vdd} {start(12)+2*frame+100p} 0)
RCALP12 cal12s calp12 200
RCALN12 cal12s caln12 200
VCAL13 cal13s 0 PWL(0 0 {start(13)+frame+track+lift} 0 {start(13)+frame+track+lift+100p} {vdd} {start(13)+2*frame} {vdd} {start(13)+2*frame+100p} 0)
RCALP13 cal13s calp13 200
RCALN13 cal13s caln13 200
VCAL14 cal14s 0 PWL(0 0 {start(14)+frame+track+lift} 0 {start(14)+frame+track+lift+100p} {vdd} {start(14)+2*frame} {vdd} {start(14)+2*frame+100p} 0)
RCALP14 cal14s calp14 200
RCALN14 cal14s caln14 200
VCAL15 cal15s 0 PWL(0 0 {start(15)+frame+track+lift} 0 {start(15)+frame+track+lift+100p} {vdd} {start(15)+2*frame} {vdd} {start(15)+2*frame+100p} 0)
RCALP15 cal15s calp15 200
RCALN15 cal15s caln15 200
VCAL16 cal16s 0 PWL(0 0 {start(16)+frame+track+lift} 0 {start(16)+frame+track+lift+100p} {vdd} {start(16)+2*frame} {vdd} {start(16)+2*frame+100p} 0)
RCALP16 cal16s calp16 200
RCALN16 cal16s caln16 200
VCAL17 cal17s 0 PWL(0 0 {start(17)+frame+track+lift} 0 {start(17)+frame+track+lift+100p} {vdd} {start(17)+2*frame} {vdd} {start(17)+2*frame+100p} 0)
RCALP17 cal17s calp17 200
RCALN17 cal17s caln17 200
VCAL18 cal18s 0 PWL(0 0 {start(18)+frame+track+lift} 0 {start(18)+frame+track+lift+100p} {vdd} {start(18)+2*frame} {vdd} {start(18)+2*frame+100p} 0)
RCALP18 cal18s calp18 200
RCALN18 cal18s caln18 200
VCAL19 cal19s 0 PWL(0 0 {start(19)+frame+track+lift} 0 {start(19)+frame+track+lift+100p} {vdd} {start(19)+2*frame} {vdd} {start(19)+2*frame+100p} 0)
RCALP19 cal19s calp19 200
RCALN19 cal19s caln19 200

* Main plates held at a mid code
* SMP of the main drivers stays low, so they hold their plates while RST resets X and K.
XVCM VDD VSS VCM huscal_vcm
XSWP VDD VSS VREF VCM LO RST HI LO HI LO LO LO LO LO LO LO LO LO LO
+ BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 XP KP huscal_cdac_sw
XSWN VDD VSS VREF VCM LO RST HI LO LO HI HI HI HI HI HI HI HI HI HI
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 XN KN huscal_cdac_sw

* Cal plates, array and comparator
XCAL VDD VSS VREF VINP VINN SMP RST LO LO LO
+ CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10 CALP9 CALP8 CALP7 CALP6 CALP5 CALP4 CALP3 CALP2 CALP1 CALP0
+ CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11 CALN10 CALN9 CALN8 CALN7 CALN6 CALN5 CALN4 CALN3 CALN2 CALN1 CALN0
+ SELP19 SELP18 SELP17 SELP16 SELP15 SELP14 SELP13 SELP12 SELP11 SELP10 SELP9 SELP8 SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN19 SELN18 SELN17 SELN16 SELN15 SELN14 SELN13 SELN12 SELN11 SELN10 SELN9 SELN8 SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ TP2 TP1 TP0 DP TN2 TN1 TN0 DN huscal_cal
XARRAY XP XN KP KN BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ DP DN TP2 TP1 TP0 TN2 TN1 TN0 VSS huscal_array
XCOMP VDD VSS XN XP LO DOUT huscal_comp

* Start the floating plates at about VCM
.ic v(xp)={0.6*vdd} v(xn)={0.6*vdd} v(kp)={0.6*vdd} v(kn)={0.6*vdd}

.control
save v(xp) v(xn) v(vinp) v(cp0) v(cn0) v(cp1) v(cn1) v(cp2) v(cn2) v(cp3) v(cn3) v(cp4) v(cn4) v(cp5) v(cn5) v(cp6) v(cn6) v(cp7) v(cn7) v(cp8) v(cn8) v(cp9) v(cn9) v(cp10) v(cn10) v(cp11) v(cn11) v(cp12) v(cn12) v(cp13) v(cn13) v(cp14) v(cn14) v(cp15) v(cn15) v(cp16) v(cn16) v(cp17) v(cn17) v(cp18) v(cn18) v(cp19) v(cn19)
let stop = t0 + 2*(last_bit - first_bit + 1)*frame
tran 5n $&stop

* Weigh each bit sampled against driven
* X is read 6 ns after RST opens, when it floats with the injection of its reset, and again after the driver
* has taken the plate low, so neither VCM's ripple nor the injection enters the difference. The input is read
* just before RST opens. A plate that samples VINP moves X down as its driver takes it low, and up as CAL
* lifts it, so a correct plate gives +1 on both sides.
let worst = 0
let b = first_bit
while b <= last_bit
  let first = t0 + 2*(b - first_bit)*frame
  let second = first + frame
  let open_first = first + track - 0.5n
  let open_second = second + track - 0.5n
  let floating_first = first + track + 6n
  let floating_second = second + track + 6n
  let held_first = first + track + read
  let held_second = second + track + read
  let lifted = second + track + driven
  meas tran input_first find v(vinp) at=$&open_first
  meas tran input_second find v(vinp) at=$&open_second
  meas tran xp_floating_first find v(xp) at=$&floating_first
  meas tran xp_floating_second find v(xp) at=$&floating_second
  meas tran xn_floating_first find v(xn) at=$&floating_first
  meas tran xn_floating_second find v(xn) at=$&floating_second
  meas tran xp_held_first find v(xp) at=$&held_first
  meas tran xp_held_second find v(xp) at=$&held_second
  meas tran xn_held_first find v(xn) at=$&held_first
  meas tran xn_held_second find v(xn) at=$&held_second
  meas tran xp_lifted find v(xp) at=$&lifted
  meas tran xn_lifted find v(xn) at=$&lifted
  meas tran plate_p_held find v(cp$&b) at=$&held_second
  meas tran plate_p_lifted find v(cp$&b) at=$&lifted
  meas tran plate_n_held find v(cn$&b) at=$&held_second
  meas tran plate_n_lifted find v(cn$&b) at=$&lifted
  let sampled_p = -((xp_held_first - xp_floating_first) - (xp_held_second - xp_floating_second))/(input_first - input_second)
  let sampled_n = -((xn_held_first - xn_floating_first) - (xn_held_second - xn_floating_second))/(input_first - input_second)
  let driven_p = (xp_lifted - xp_held_second)/(plate_p_lifted - plate_p_held)
  let driven_n = (xn_lifted - xn_held_second)/(plate_n_lifted - plate_n_held)
  let ratio_p = sampled_p/driven_p
  let ratio_n = sampled_n/driven_n
  echo "ratio_p_$&b = $&ratio_p"
  echo "ratio_n_$&b = $&ratio_n"
  let worst = max(worst, max(abs(ratio_p - 1), abs(ratio_n - 1)))
  let b = b + 1
end
let sample_error_pct = worst*100
print sample_error_pct
.endc

.end
