huscal comparator resolving 1 mV after a decision of the opposite sign

.param vdd=1.2
* Lowest common mode of X at a decision in the converter: its x_cm_min_v was 0.576 of VDD
* at tt, ss_cold and ff_hot alike (0.691, 0.622 and 0.768 V)
.param vcm={0.575*vdd}
.param vstep=1m
.param tr=100p
.param trise1=31.25n
.param tfall1=62.5n
.param tmove=64n
.param trise2=93.75n
.param tstop=125n

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* array drive, -1 mV then +1 mV
VIP sp 0 PWL(0 {vcm-vstep/2} {tmove} {vcm-vstep/2} {tmove+tr} {vcm+vstep/2})
VIN sn 0 PWL(0 {vcm+vstep/2} {tmove} {vcm+vstep/2} {tmove+tr} {vcm-vstep/2})
XRP sp inp vss rppd w=1u l=6u
XRN sn inn vss rppd w=1u l=6u
XCP inp vss cap_cmim w=38.2u l=38.2u
XCN inn vss cap_cmim w=38.2u l=38.2u

* standard-cell clock drive
VCK ck 0 PWL(0 0 {trise1} 0 {trise1+tr} {vdd} {tfall1} {vdd} {tfall1+tr} 0 {trise2} 0 {trise2+tr} {vdd})
RCK ck clkc 200

XDUT vdd vss inp inn clkc dout huscal_comp

* standard-cell input load on DOUT
XLN dl dout vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.215p ad=0.215p ps=2.06u pd=2.06u
XLP dl dout vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.325p ad=0.325p ps=2.82u pd=2.82u
CDL dl vss 2f

* SR latch starts at DOUT high, so the first decision must pull it low
.ic v(xdut.q_n)=0 v(xdut.q)={vdd}

.tran 10p {tstop}

.meas tran dout_first FIND v(dout) AT={trise2}
.meas tran resolve_s TRIG v(clkc) VAL={vdd/2} RISE=2 TARG v(dout) VAL={vdd/2} RISE=1 TD={tfall1}
.meas tran resolve_ns PARAM='dout_first < vdd/2 ? resolve_s*1e9 : 1000'

.end
