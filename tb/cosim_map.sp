* Bit map of the cosimulated logic

.param vdd=1.2
.include $ROOT/cells/huscal_logic.spice

* Supply-level pins
* TRIM_MODE rises at 4202.5 ns, and the sequencer holds the first role until edge 161 after reset.
vclk CLK 0 pulse(0 {vdd} 31.25n 100p 100p 31.15n 62.5n)
vrst RST_N 0 pwl(0 0 100n 0 100.1n {vdd})
vmode TRIM_MODE 0 pwl(0 0 4202.5n 0 4202.6n {vdd})

* Trim pins, C5 +3, C6 -5, C7 +9, C8 -12, C9 +15, then every bit inverted from cycle 7 of the third frame
* The inverted word is C5 -12, C6 +10, C7 -6, C8 +3 and C9 -0.
vt24 T24 0 pwl(0 0 2702.5n 0 2702.6n {vdd})
vt23 T23 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt22 T22 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt21 T21 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt20 T20 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt19 T19 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt18 T18 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt17 T17 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt16 T16 0 pwl(0 0 2702.5n 0 2702.6n {vdd})
vt15 T15 0 pwl(0 0 2702.5n 0 2702.6n {vdd})
vt14 T14 0 pwl(0 0 2702.5n 0 2702.6n {vdd})
vt13 T13 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt12 T12 0 pwl(0 0 2702.5n 0 2702.6n {vdd})
vt11 T11 0 pwl(0 0 2702.5n 0 2702.6n {vdd})
vt10 T10 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt9 T9 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt8 T8 0 pwl(0 0 2702.5n 0 2702.6n {vdd})
vt7 T7 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt6 T6 0 pwl(0 0 2702.5n 0 2702.6n {vdd})
vt5 T5 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt4 T4 0 pwl(0 0 2702.5n 0 2702.6n {vdd})
vt3 T3 0 pwl(0 0 2702.5n 0 2702.6n {vdd})
vt2 T2 0 pwl(0 0 2702.5n 0 2702.6n {vdd})
vt1 T1 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)
vt0 T0 0 pwl(0 {vdd} 2702.5n {vdd} 2702.6n 0)

* Ideal DAC of the P-side bits, in LSB
bdac dac 0 v = (512*v(DP10) + 256*v(DP9) + 128*v(DP8) + 64*v(DP7) + 32*v(DP6) + 16*v(DP5) + 8*v(DP4) + 4*v(DP3) + 2*v(DP2) + 1*v(DP1)) / {vdd}

* Signed codes on every cal array, in cal LSB
bcal cal 0 v = (1*(v(CALP0) - v(CALN0)) + 2*(v(CALP1) - v(CALN1)) + 4*(v(CALP2) - v(CALN2)) + 8*(v(CALP3) - v(CALN3)) + 1*(v(CALP4) - v(CALN4)) + 2*(v(CALP5) - v(CALN5)) + 4*(v(CALP6) - v(CALN6)) + 8*(v(CALP7) - v(CALN7)) + 1*(v(CALP8) - v(CALN8)) + 2*(v(CALP9) - v(CALN9)) + 4*(v(CALP10) - v(CALN10)) + 8*(v(CALP11) - v(CALN11)) + 1*(v(CALP12) - v(CALN12)) + 2*(v(CALP13) - v(CALN13)) + 4*(v(CALP14) - v(CALN14)) + 8*(v(CALP15) - v(CALN15)) + 1*(v(CALP16) - v(CALN16)) + 2*(v(CALP17) - v(CALN17)) + 4*(v(CALP18) - v(CALN18)) + 8*(v(CALP19) - v(CALN19))) / {vdd}

* Capacitor that a trim role measures
* Role A decides with the lower group high, which always holds DP0, and role B with the measured capacitor alone.
bmeasured measured 0 v = v(DP0) > {vdd/2} ? (v(DP6) + v(DP7) + v(DP8) + v(DP9) + v(DP10)) / {vdd} : (v(DP7) + 2*v(DP8) + 3*v(DP9) + 4*v(DP10)) / {vdd}

* Comparator stand-in
* Conversions compare the DAC with vcode, and force_high and force_low override it for one frame each. While TRIM_MODE
* is high and TRIM_DONE low, role A sees ra and role B rb of the measured capacitor, less the codes on every cal array.
* Role A's values include the codes found below, which its lower group carries. Every pair then gives raw results whose
* difference is twice the capacitor's code on the trim pins, and the residues sit on half steps, so no trial meets a tie.
vcode code 0 pwl(0 700.5 1202.5n 700.5 1202.6n 345.5 4202.5n 345.5 4202.6n 123.5)
vhigh force_high 0 pwl(0 0 2202.5n 0 2202.6n 1 3202.5n 1 3202.6n 0)
vlow force_low 0 pwl(0 0 3202.5n 0 3202.6n 1 4202.5n 1 4202.6n 0)
bra ra 0 v = v(measured) < 0.5 ? -2.5 : v(measured) < 1.5 ? 8.5 : v(measured) < 2.5 ? -10.5 : v(measured) < 3.5 ? 19.5 : -19.5
brb rb 0 v = v(measured) < 0.5 ? 3.5 : v(measured) < 1.5 ? -4.5 : v(measured) < 2.5 ? 9.5 : v(measured) < 3.5 ? -11.5 : 15.5
btrimming trimming 0 v = (v(TRIM_MODE) > {vdd/2} && v(TDONE) < {vdd/2}) ? 1 : 0
bresidue residue 0 v = v(trimming) > 0.5 ? (v(DP0) > {vdd/2} ? v(ra) : v(rb)) - v(cal) : v(code) - v(dac)
bdout DOUT 0 v = v(force_high) > 0.5 ? {vdd} : v(force_low) > 0.5 ? 0 : {vdd/2} * (1 + tanh(20 * v(residue)))

xlogic
+ CLK RST_N TRIM_MODE T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ DOUT SMP RST HOLD PRE CLKC DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1
+ DN0 CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10 CALP9 CALP8 CALP7 CALP6 CALP5 CALP4
+ CALP3 CALP2 CALP1 CALP0 CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11 CALN10 CALN9 CALN8 CALN7
+ CALN6 CALN5 CALN4 CALN3 CALN2 CALN1 CALN0 SELP19 SELP18 SELP17 SELP16 SELP15 SELP14 SELP13 SELP12 SELP11 SELP10
+ SELP9 SELP8 SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0 SELN19 SELN18 SELN17 SELN16 SELN15 SELN14 SELN13 SELN12
+ SELN11 SELN10 SELN9 SELN8 SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3
+ DATA2 DATA1 DATA0 DVALID TO24 TO23 TO22 TO21 TO20 TO19 TO18 TO17 TO16 TO15 TO14 TO13 TO12 TO11 TO10 TO9 TO8 TO7 TO6 TO5 TO4 TO3 TO2 TO1
+ TO0 TDONE DTH0 DTH1 DTH2
+ huscal_logic

* Words
bdata_word data_word 0 v = (1*v(DATA0) + 2*v(DATA1) + 4*v(DATA2) + 8*v(DATA3) + 16*v(DATA4) + 32*v(DATA5) + 64*v(DATA6) + 128*v(DATA7) + 256*v(DATA8) + 512*v(DATA9)) / {vdd}
bdp_word dp_word 0 v = (1*v(DP0) + 2*v(DP1) + 4*v(DP2) + 8*v(DP3) + 16*v(DP4) + 32*v(DP5) + 64*v(DP6) + 128*v(DP7) + 256*v(DP8) + 512*v(DP9) + 1024*v(DP10)) / {vdd}
bdn_word dn_word 0 v = (1*v(DN0) + 2*v(DN1) + 4*v(DN2) + 8*v(DN3) + 16*v(DN4) + 32*v(DN5) + 64*v(DN6) + 128*v(DN7) + 256*v(DN8) + 512*v(DN9) + 1024*v(DN10)) / {vdd}
bcalp_word calp_word 0 v = (1*v(CALP0) + 2*v(CALP1) + 4*v(CALP2) + 8*v(CALP3) + 16*v(CALP4) + 32*v(CALP5) + 64*v(CALP6) + 128*v(CALP7) + 256*v(CALP8) + 512*v(CALP9) + 1024*v(CALP10) + 2048*v(CALP11) + 4096*v(CALP12) + 8192*v(CALP13) + 16384*v(CALP14) + 32768*v(CALP15) + 65536*v(CALP16) + 131072*v(CALP17) + 262144*v(CALP18) + 524288*v(CALP19)) / {vdd}
bcaln_word caln_word 0 v = (1*v(CALN0) + 2*v(CALN1) + 4*v(CALN2) + 8*v(CALN3) + 16*v(CALN4) + 32*v(CALN5) + 64*v(CALN6) + 128*v(CALN7) + 256*v(CALN8) + 512*v(CALN9) + 1024*v(CALN10) + 2048*v(CALN11) + 4096*v(CALN12) + 8192*v(CALN13) + 16384*v(CALN14) + 32768*v(CALN15) + 65536*v(CALN16) + 131072*v(CALN17) + 262144*v(CALN18) + 524288*v(CALN19)) / {vdd}
bselp_word selp_word 0 v = (1*v(SELP0) + 2*v(SELP1) + 4*v(SELP2) + 8*v(SELP3) + 16*v(SELP4) + 32*v(SELP5) + 64*v(SELP6) + 128*v(SELP7) + 256*v(SELP8) + 512*v(SELP9) + 1024*v(SELP10) + 2048*v(SELP11) + 4096*v(SELP12) + 8192*v(SELP13) + 16384*v(SELP14) + 32768*v(SELP15) + 65536*v(SELP16) + 131072*v(SELP17) + 262144*v(SELP18) + 524288*v(SELP19)) / {vdd}
bseln_word seln_word 0 v = (1*v(SELN0) + 2*v(SELN1) + 4*v(SELN2) + 8*v(SELN3) + 16*v(SELN4) + 32*v(SELN5) + 64*v(SELN6) + 128*v(SELN7) + 256*v(SELN8) + 512*v(SELN9) + 1024*v(SELN10) + 2048*v(SELN11) + 4096*v(SELN12) + 8192*v(SELN13) + 16384*v(SELN14) + 32768*v(SELN15) + 65536*v(SELN16) + 131072*v(SELN17) + 262144*v(SELN18) + 524288*v(SELN19)) / {vdd}
btrim_high trim_high 0 v = (v(TO0) + v(TO1) + v(TO2) + v(TO3) + v(TO4) + v(TO5) + v(TO6) + v(TO7) + v(TO8) + v(TO9) + v(TO10) + v(TO11) + v(TO12) + v(TO13) + v(TO14) + v(TO15) + v(TO16) + v(TO17) + v(TO18) + v(TO19) + v(TO20) + v(TO21) + v(TO22) + v(TO23) + v(TO24)) / {vdd}
btrim_c5 trim_c5 0 v = (1*v(TO0) + 2*v(TO1) + 4*v(TO2) + 8*v(TO3) + 16*v(TO4)) / {vdd}
btrim_c6 trim_c6 0 v = (1*v(TO5) + 2*v(TO6) + 4*v(TO7) + 8*v(TO8) + 16*v(TO9)) / {vdd}
btrim_c7 trim_c7 0 v = (1*v(TO10) + 2*v(TO11) + 4*v(TO12) + 8*v(TO13) + 16*v(TO14)) / {vdd}
btrim_c8 trim_c8 0 v = (1*v(TO15) + 2*v(TO16) + 4*v(TO17) + 8*v(TO18) + 16*v(TO19)) / {vdd}
btrim_c9 trim_c9 0 v = (1*v(TO20) + 2*v(TO21) + 4*v(TO22) + 8*v(TO23) + 16*v(TO24)) / {vdd}
bcontrol_word control_word 0 v = (v(SMP) + 2*v(RST) + 4*v(HOLD) + 8*v(PRE) + 16*v(CLKC)) / {vdd}
bdth_word dth_word 0 v = (v(DTH0) + 2*v(DTH1) + 4*v(DTH2)) / {vdd}

.control
* Let the time step grow to 4 ns between edges
* The default cap of 0.5 ns gave the same measures, with the long trim run several times slower.
tran 0.5n 620u 0 4n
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
meas tran dp_start find v(dp_word) at=190n
meas tran selp_reset find v(selp_word) at=120n
meas tran seln_reset find v(seln_word) at=120n
meas tran selp_start find v(selp_word) at=190n
meas tran seln_start find v(seln_word) at=190n
meas tran selp_700 find v(selp_word) at=1108.5n
meas tran seln_700 find v(seln_word) at=1108.5n
meas tran selp_after_change find v(selp_word) at=3100n
meas tran seln_after_change find v(seln_word) at=3100n
meas tran selp_inverted find v(selp_word) at=3600n
meas tran seln_inverted find v(seln_word) at=3600n
meas tran selp_running find v(selp_word) at=40u
meas tran seln_running find v(seln_word) at=40u
meas tran selp_after_trim find v(selp_word) at=619u
meas tran seln_after_trim find v(seln_word) at=619u
meas tran data_345 find v(data_word) at=2172.5n
meas tran dp_345 find v(dp_word) at=2108.5n
meas tran calp_345 find v(calp_word) at=2108.5n
meas tran caln_345 find v(caln_word) at=2108.5n
meas tran data_high find v(data_word) at=3172.5n
meas tran data_low find v(data_word) at=4172.5n
meas tran trim_high_running find v(trim_high) at=40u
meas tran trim_done_running find v(TDONE) at=40u
meas tran dth_before_trim max v(dth_word) from=0 to=4.2u
meas tran dth_in_trim max v(dth_word) from=10u to=600u
meas tran dth_after_trim max v(dth_word) from=612u to=619u
meas tran trim_done_at when v(TDONE)=0.6 rise=1
let trim_done_us = trim_done_at * 1e6
print trim_done_us
meas tran trim_c5 find v(trim_c5) at=619u
meas tran trim_c6 find v(trim_c6) at=619u
meas tran trim_c7 find v(trim_c7) at=619u
meas tran trim_c8 find v(trim_c8) at=619u
meas tran trim_c9 find v(trim_c9) at=619u
meas tran trim_done_end find v(TDONE) at=619u
meas tran data_after_trim find v(data_word) at=619u
meas tran clock_to_dvalid trig v(CLK) val=0.6 rise=19 targ v(DVALID) val=0.6 rise=1
let clock_to_dvalid_ns = clock_to_dvalid * 1e9
print clock_to_dvalid_ns

quit
.endc

.end
