* Bit map of sar_ctrl alone, cosimulated

.param vdd=1.2
.include $ROOT/cells/huscal_ctrl.spice

* Supply-level pins
vclk CLK 0 pulse(0 {vdd} 31.25n 100p 100p 31.15n 62.5n)
vrst RST_N 0 pwl(0 0 100n 0 100.1n {vdd})
vmeas MEAS 0 pwl(0 0 4202.5n 0 4202.6n {vdd})
vsel2 MSEL2 0 {vdd}
vsel1 MSEL1 0 0
vsel0 MSEL0 0 0

* Trim pins, C5 +3, C6 -5, C7 +9, C8 -12, C9 +15
vt24 T24 0 0
vt23 T23 0 {vdd}
vt22 T22 0 {vdd}
vt21 T21 0 {vdd}
vt20 T20 0 {vdd}
vt19 T19 0 {vdd}
vt18 T18 0 {vdd}
vt17 T17 0 {vdd}
vt16 T16 0 0
vt15 T15 0 0
vt14 T14 0 0
vt13 T13 0 {vdd}
vt12 T12 0 0
vt11 T11 0 0
vt10 T10 0 {vdd}
vt9 T9 0 {vdd}
vt8 T8 0 0
vt7 T7 0 {vdd}
vt6 T6 0 0
vt5 T5 0 {vdd}
vt4 T4 0 0
vt3 T3 0 0
vt2 T2 0 0
vt1 T1 0 {vdd}
vt0 T0 0 {vdd}

* Ideal DAC of the P-side bits, in LSB
bdac dac 0 v = (512*v(DP10) + 256*v(DP9) + 128*v(DP8) + 64*v(DP7) + 32*v(DP6) + 16*v(DP5) + 8*v(DP4) + 4*v(DP3) + 2*v(DP2) + 1*v(DP1)) / {vdd}

* Signed code on the C9 cal arrays
bcal9 cal9 0 v = (1*(v(CALP16) - v(CALN16)) + 2*(v(CALP17) - v(CALN17)) + 4*(v(CALP18) - v(CALN18)) + 8*(v(CALP19) - v(CALN19))) / {vdd}

* Comparator stand-in
* Conversions compare the DAC with vcode; the C9 measurement nulls at +5.5 cal LSB falling and -3.5 rising;
* force_high and force_low override it for one frame each.
* The nulls sit on half steps, so no trial meets a tie, and the role floors are +5 and -4.
vcode code 0 pwl(0 700.5 1202.5n 700.5 1202.6n 345.5)
vhigh force_high 0 pwl(0 0 2202.5n 0 2202.6n 1 3202.5n 1 3202.6n 0)
vlow force_low 0 pwl(0 0 3202.5n 0 3202.6n 1 4202.5n 1 4202.6n 0)
bresidue residue 0 v = v(MEAS) > {vdd/2} ? (v(DP10) > {vdd/2} ? -3.5 : 5.5) - v(cal9) : v(code) - v(dac)
bdout DOUT 0 v = v(force_high) > 0.5 ? {vdd} : v(force_low) > 0.5 ? 0 : {vdd/2} * (1 + tanh(20 * v(residue)))

xlogic
+ CLK RST_N MEAS MSEL2 MSEL1 MSEL0 DOUT T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6
+ T5 T4 T3 T2 T1 T0 SMP RST HOLD PRE CLKC DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN10 DN9 DN8 DN7 DN6 DN5
+ DN4 DN3 DN2 DN1 DN0 CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10 CALP9 CALP8 CALP7
+ CALP6 CALP5 CALP4 CALP3 CALP2 CALP1 CALP0 CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11
+ CALN10 CALN9 CALN8 CALN7 CALN6 CALN5 CALN4 CALN3 CALN2 CALN1 CALN0 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3
+ DATA2 DATA1 DATA0 DVALID RA4 RA3 RA2 RA1 RA0 RB4 RB3 RB2 RB1 RB0 MD5 MD4 MD3 MD2 MD1 MD0 MC4 MC3 MC2 MC1 MC0
+ MDONE
+ huscal_ctrl

* Words
bdata_word data_word 0 v = (1*v(DATA0) + 2*v(DATA1) + 4*v(DATA2) + 8*v(DATA3) + 16*v(DATA4) + 32*v(DATA5) + 64*v(DATA6) + 128*v(DATA7) + 256*v(DATA8) + 512*v(DATA9)) / {vdd}
bdp_word dp_word 0 v = (1*v(DP0) + 2*v(DP1) + 4*v(DP2) + 8*v(DP3) + 16*v(DP4) + 32*v(DP5) + 64*v(DP6) + 128*v(DP7) + 256*v(DP8) + 512*v(DP9) + 1024*v(DP10)) / {vdd}
bdn_word dn_word 0 v = (1*v(DN0) + 2*v(DN1) + 4*v(DN2) + 8*v(DN3) + 16*v(DN4) + 32*v(DN5) + 64*v(DN6) + 128*v(DN7) + 256*v(DN8) + 512*v(DN9) + 1024*v(DN10)) / {vdd}
bcalp_word calp_word 0 v = (1*v(CALP0) + 2*v(CALP1) + 4*v(CALP2) + 8*v(CALP3) + 16*v(CALP4) + 32*v(CALP5) + 64*v(CALP6) + 128*v(CALP7) + 256*v(CALP8) + 512*v(CALP9) + 1024*v(CALP10) + 2048*v(CALP11) + 4096*v(CALP12) + 8192*v(CALP13) + 16384*v(CALP14) + 32768*v(CALP15) + 65536*v(CALP16) + 131072*v(CALP17) + 262144*v(CALP18) + 524288*v(CALP19)) / {vdd}
bcaln_word caln_word 0 v = (1*v(CALN0) + 2*v(CALN1) + 4*v(CALN2) + 8*v(CALN3) + 16*v(CALN4) + 32*v(CALN5) + 64*v(CALN6) + 128*v(CALN7) + 256*v(CALN8) + 512*v(CALN9) + 1024*v(CALN10) + 2048*v(CALN11) + 4096*v(CALN12) + 8192*v(CALN13) + 16384*v(CALN14) + 32768*v(CALN15) + 65536*v(CALN16) + 131072*v(CALN17) + 262144*v(CALN18) + 524288*v(CALN19)) / {vdd}
braw_a_word raw_a_word 0 v = (1*v(RA0) + 2*v(RA1) + 4*v(RA2) + 8*v(RA3) + 16*v(RA4)) / {vdd}
braw_b_word raw_b_word 0 v = (1*v(RB0) + 2*v(RB1) + 4*v(RB2) + 8*v(RB3) + 16*v(RB4)) / {vdd}
bdiff_word diff_word 0 v = (1*v(MD0) + 2*v(MD1) + 4*v(MD2) + 8*v(MD3) + 16*v(MD4) + 32*v(MD5)) / {vdd}
bcode_word code_word 0 v = (1*v(MC0) + 2*v(MC1) + 4*v(MC2) + 8*v(MC3) + 16*v(MC4)) / {vdd}
bcontrol_word control_word 0 v = (v(SMP) + 2*v(RST) + 4*v(HOLD) + 8*v(PRE) + 16*v(CLKC)) / {vdd}

.control
tran 100p 7400n
meas tran data_700 find v(data_word) at=1172.5n
meas tran dvalid_cycle15 find v(DVALID) at=1172.5n
meas tran dp_700 find v(dp_word) at=1108.5n
meas tran dn_700 find v(dn_word) at=1108.5n
meas tran calp_700 find v(calp_word) at=1108.5n
meas tran caln_700 find v(caln_word) at=1108.5n
meas tran control_cycle14 find v(control_word) at=1108.5n
meas tran control_cycle15 find v(control_word) at=1172.5n
meas tran control_cycle2 find v(control_word) at=1358.75n
meas tran control_cycle5_low find v(control_word) at=1577.5n
meas tran control_reset find v(control_word) at=120n
meas tran control_start find v(control_word) at=190n
meas tran data_345 find v(data_word) at=2172.5n
meas tran dp_345 find v(dp_word) at=2108.5n
meas tran calp_345 find v(calp_word) at=2108.5n
meas tran caln_345 find v(caln_word) at=2108.5n
meas tran data_high find v(data_word) at=3172.5n
meas tran data_low find v(data_word) at=4172.5n
meas tran raw_a find v(raw_a_word) at=7300n
meas tran raw_b find v(raw_b_word) at=7300n
meas tran meas_diff find v(diff_word) at=7300n
meas tran meas_code find v(code_word) at=7300n
meas tran meas_done find v(MDONE) at=7300n
meas tran clock_to_dvalid trig v(CLK) val=0.6 rise=19 targ v(DVALID) val=0.6 rise=1
let clock_to_dvalid_ns = clock_to_dvalid * 1e9
print clock_to_dvalid_ns
quit
.endc

.end
