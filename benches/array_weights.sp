huscal array weights, extracted

* Supplies
VSS VSS 0 0

* Top plates and K held by 1 Tohm
* The array's floating nodes need a DC path for the operating point. At 10 kHz, 1 Tohm against
* about 2.5 pF moves a weight by less than 1e-9, far below the figures read here.
RXP XP HXP 1T
VHXP HXP 0 dc 0 ac 0
RXN XN HXN 1T
VHXN HXN 0 dc 0 ac 0
RKP KP HKP 1T
VHKP HKP 0 dc 0 ac 0
RKN KN HKN 1T
VHKN HKN 0 dc 0 ac 0

* D of each side floats as well
RDP DP 0 1T
RDN DN 0 1T

* Test currents into the floating nodes
IXP 0 XP dc 0 ac 0
IKP 0 KP dc 0 ac 0

* Main bottom plates, each driven through 50 ohm
VBP10 SBP10 0 dc 0 ac 0
RBP10 SBP10 BP10 50
VBP9 SBP9 0 dc 0 ac 0
RBP9 SBP9 BP9 50
VBP8 SBP8 0 dc 0 ac 0
RBP8 SBP8 BP8 50
VBP7 SBP7 0 dc 0 ac 0
RBP7 SBP7 BP7 50
VBP6 SBP6 0 dc 0 ac 0
RBP6 SBP6 BP6 50
VBP5 SBP5 0 dc 0 ac 0
RBP5 SBP5 BP5 50
VBP4 SBP4 0 dc 0 ac 0
RBP4 SBP4 BP4 50
VBP3 SBP3 0 dc 0 ac 0
RBP3 SBP3 BP3 50
VBP2 SBP2 0 dc 0 ac 0
RBP2 SBP2 BP2 50
VBP1 SBP1 0 dc 0 ac 0
RBP1 SBP1 BP1 50
VBP0 SBP0 0 dc 0 ac 0
RBP0 SBP0 BP0 50
VBN10 SBN10 0 dc 0 ac 0
RBN10 SBN10 BN10 50
VBN9 SBN9 0 dc 0 ac 0
RBN9 SBN9 BN9 50
VBN8 SBN8 0 dc 0 ac 0
RBN8 SBN8 BN8 50
VBN7 SBN7 0 dc 0 ac 0
RBN7 SBN7 BN7 50
VBN6 SBN6 0 dc 0 ac 0
RBN6 SBN6 BN6 50
VBN5 SBN5 0 dc 0 ac 0
RBN5 SBN5 BN5 50
VBN4 SBN4 0 dc 0 ac 0
RBN4 SBN4 BN4 50
VBN3 SBN3 0 dc 0 ac 0
RBN3 SBN3 BN3 50
VBN2 SBN2 0 dc 0 ac 0
RBN2 SBN2 BN2 50
VBN1 SBN1 0 dc 0 ac 0
RBN1 SBN1 BN1 50
VBN0 SBN0 0 dc 0 ac 0
RBN0 SBN0 BN0 50

* Cal bottom plates
VCP19 SCP19 0 dc 0 ac 0
RCP19 SCP19 CP19 50
VCP18 SCP18 0 dc 0 ac 0
RCP18 SCP18 CP18 50
VCP17 SCP17 0 dc 0 ac 0
RCP17 SCP17 CP17 50
VCP16 SCP16 0 dc 0 ac 0
RCP16 SCP16 CP16 50
VCP15 SCP15 0 dc 0 ac 0
RCP15 SCP15 CP15 50
VCP14 SCP14 0 dc 0 ac 0
RCP14 SCP14 CP14 50
VCP13 SCP13 0 dc 0 ac 0
RCP13 SCP13 CP13 50
VCP12 SCP12 0 dc 0 ac 0
RCP12 SCP12 CP12 50
VCP11 SCP11 0 dc 0 ac 0
RCP11 SCP11 CP11 50
VCP10 SCP10 0 dc 0 ac 0
RCP10 SCP10 CP10 50
VCP9 SCP9 0 dc 0 ac 0
RCP9 SCP9 CP9 50
VCP8 SCP8 0 dc 0 ac 0
RCP8 SCP8 CP8 50
VCP7 SCP7 0 dc 0 ac 0
RCP7 SCP7 CP7 50
VCP6 SCP6 0 dc 0 ac 0
RCP6 SCP6 CP6 50
VCP5 SCP5 0 dc 0 ac 0
RCP5 SCP5 CP5 50
VCP4 SCP4 0 dc 0 ac 0
RCP4 SCP4 CP4 50
VCP3 SCP3 0 dc 0 ac 0
RCP3 SCP3 CP3 50
VCP2 SCP2 0 dc 0 ac 0
RCP2 SCP2 CP2 50
VCP1 SCP1 0 dc 0 ac 0
RCP1 SCP1 CP1 50
VCP0 SCP0 0 dc 0 ac 0
RCP0 SCP0 CP0 50
VCN19 SCN19 0 dc 0 ac 0
RCN19 SCN19 CN19 50
VCN18 SCN18 0 dc 0 ac 0
RCN18 SCN18 CN18 50
VCN17 SCN17 0 dc 0 ac 0
RCN17 SCN17 CN17 50
VCN16 SCN16 0 dc 0 ac 0
RCN16 SCN16 CN16 50
VCN15 SCN15 0 dc 0 ac 0
RCN15 SCN15 CN15 50
VCN14 SCN14 0 dc 0 ac 0
RCN14 SCN14 CN14 50
VCN13 SCN13 0 dc 0 ac 0
RCN13 SCN13 CN13 50
VCN12 SCN12 0 dc 0 ac 0
RCN12 SCN12 CN12 50
VCN11 SCN11 0 dc 0 ac 0
RCN11 SCN11 CN11 50
VCN10 SCN10 0 dc 0 ac 0
RCN10 SCN10 CN10 50
VCN9 SCN9 0 dc 0 ac 0
RCN9 SCN9 CN9 50
VCN8 SCN8 0 dc 0 ac 0
RCN8 SCN8 CN8 50
VCN7 SCN7 0 dc 0 ac 0
RCN7 SCN7 CN7 50
VCN6 SCN6 0 dc 0 ac 0
RCN6 SCN6 CN6 50
VCN5 SCN5 0 dc 0 ac 0
RCN5 SCN5 CN5 50
VCN4 SCN4 0 dc 0 ac 0
RCN4 SCN4 CN4 50
VCN3 SCN3 0 dc 0 ac 0
RCN3 SCN3 CN3 50
VCN2 SCN2 0 dc 0 ac 0
RCN2 SCN2 CN2 50
VCN1 SCN1 0 dc 0 ac 0
RCN1 SCN1 CN1 50
VCN0 SCN0 0 dc 0 ac 0
RCN0 SCN0 CN0 50

* Dither bottom plates
VTP2 STP2 0 dc 0 ac 0
RTP2 STP2 TP2 50
VTP1 STP1 0 dc 0 ac 0
RTP1 STP1 TP1 50
VTP0 STP0 0 dc 0 ac 0
RTP0 STP0 TP0 50
VTN2 STN2 0 dc 0 ac 0
RTN2 STN2 TN2 50
VTN1 STN1 0 dc 0 ac 0
RTN1 STN1 TN1 50
VTN0 STN0 0 dc 0 ac 0
RTN0 STN0 TN0 50

* Array under test
XARRAY XP XN KP KN BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ DP DN TP2 TP1 TP0 TN2 TN1 TN0 VSS huscal_array

.control
let main = vector(11)
let calp = vector(20)
let caln = vector(20)
let dith = vector(3)
let cx = 0
let ck = 0
let main_moved = 0
let x_moved = 0
let k_moved = 0

* Main capacitors: P plate up and N plate down, X differential per volt on each plate
foreach n 10 9 8 7 6 5 4 3 2 1 0
  alter vbp$n acmag = 1
  alter vbn$n acmag = 1
  alter vbn$n acphase = 180
  ac lin 1 10k 10k
  let const.main[$n] = real(v(xp) - v(xn)) / real((v(bp$n) - v(bn$n)) / 2)
  alter vbp$n acmag = 0
  alter vbn$n acmag = 0
  alter vbn$n acphase = 0
end

* Cal bits, one side at a time
foreach n 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  alter vcp$n acmag = 1
  ac lin 1 10k 10k
  let const.calp[$n] = real(v(xp) - v(xn)) / real(v(cp$n))
  alter vcp$n acmag = 0
  alter vcn$n acmag = 1
  ac lin 1 10k 10k
  let const.caln[$n] = -real(v(xp) - v(xn)) / real(v(cn$n))
  alter vcn$n acmag = 0
end

* Dither plates of the P side
foreach n 2 1 0
  alter vtp$n acmag = 1
  ac lin 1 10k 10k
  let const.dith[$n] = real(v(xp) - v(xn)) / real(v(tp$n))
  alter vtp$n acmag = 0
end

* X capacitance with K held, and the share of it that the P plates and K move
alter rkp = 1
alter ixp acmag = 1
ac lin 1 10k 10k
let const.cx[0] = 1 / (2 * pi * 1e4 * abs(v(xp)))
alter ixp acmag = 0
foreach n 10 9 8 7 6 5 4 3 2 1 0
  alter vbp$n acmag = 1
end
ac lin 1 10k 10k
let const.main_moved[0] = real(v(xp))
alter vhkp acmag = 1
foreach n 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  alter vcp$n acmag = 1
end
foreach n 2 1 0
  alter vtp$n acmag = 1
end
ac lin 1 10k 10k
let const.x_moved[0] = real(v(xp))
alter vhkp acmag = 0
foreach n 10 9 8 7 6 5 4 3 2 1 0
  alter vbp$n acmag = 0
end
alter rkp = 1e12

* K capacitance with X held, and the share of it that X, the cal plates and the dither plates move
alter rxp = 1
alter ikp acmag = 1
ac lin 1 10k 10k
let const.ck[0] = 1 / (2 * pi * 1e4 * abs(v(kp)))
alter ikp acmag = 0
alter vhxp acmag = 1
ac lin 1 10k 10k
let const.k_moved[0] = real(v(kp))
foreach n 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  alter vcp$n acmag = 0
end
foreach n 2 1 0
  alter vtp$n acmag = 0
end
alter vhxp acmag = 0
alter rxp = 1e12

* Weights in units of the main array
setplot const
let unit = mean(main) * length(main) / 1024
let weight = main / unit
let value = weight[10]
echo weight_c9 = $&value
let value = weight[9]
echo weight_c8 = $&value
let value = weight[8]
echo weight_c7 = $&value
let value = weight[7]
echo weight_c6 = $&value
let value = weight[6]
echo weight_c5 = $&value
let value = weight[5]
echo weight_c4 = $&value
let value = weight[4]
echo weight_c3 = $&value
let value = weight[3]
echo weight_c2 = $&value
let value = weight[2]
echo weight_c1 = $&value
let value = weight[1]
echo weight_c0 = $&value
let value = weight[0]
echo weight_cd = $&value

* Bottom group share against 32/1024, relative
* The trim scales C5 to C9 to the bottom group, so the span becomes 32 times the bottom group, while the input is
* sampled on all 1024 units. A relative share error e is then a gain error of 1024 e LSB.
let bottom = weight[5] + weight[4] + weight[3] + weight[2] + weight[1] + weight[0]
let share_error = abs(bottom / 32 - 1) * 100
echo bottom_group_units = $&bottom
echo share_error_pct = $&share_error

* Cal bits in main LSB
let lsb = main[1]
let cal_step = calp[0] / lsb
let cal_step_n = caln[0] / lsb
echo cal_step_lsb = $&cal_step
echo cal_step_n_lsb = $&cal_step_n
let calp_lsb = calp / lsb
let caln_lsb = caln / lsb
foreach n 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let value = calp_lsb[$n]
  echo cal_p{$n}_lsb = $&value
  let value = caln_lsb[$n]
  echo cal_n{$n}_lsb = $&value
end

* Dither plates in cal steps of C5's bit 0
let dith_cal = dith / calp[0]
foreach n 2 1 0
  let value = dith_cal[$n]
  echo dith_p{$n}_cal = $&value
end

* Extracted capacitances of XP and KP, and the parts that no plate of the design moves
let cx_ff = cx * 1e15
let x_fixed_ff = cx * (1 - x_moved) * 1e15
let main_unit_ff = cx * main_moved / 1024 * 1e15
let ck_ff = ck * 1e15
let k_fixed_ff = ck * (1 - k_moved) * 1e15
echo x_total_ff = $&cx_ff
echo x_fixed_ff = $&x_fixed_ff
echo main_unit_ff = $&main_unit_ff
echo k_total_ff = $&ck_ff
echo k_fixed_ff = $&k_fixed_ff
.endc

.end
