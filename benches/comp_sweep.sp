huscal comparator decision time against input

.param vdd=1.2
* Lowest common mode of X at a decision in the converter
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

* array drive, -vstep then +vstep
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

.control
* Step the input over four decades, each decision after one of the opposite sign
let steps = vector(9)
let steps[0] = 10u
let steps[1] = 30u
let steps[2] = 100u
let steps[3] = 300u
let steps[4] = 1m
let steps[5] = 3m
let steps[6] = 10m
let steps[7] = 30m
let steps[8] = 100m
let index = 0
while index < 9
  let step = steps[index]
  alterparam vstep = $&step
  reset
  tran 10p 125n
  let half = v(vdd)[0]/2
  meas tran first find v(dout) at=93.75n
  meas tran resolve_s trig v(clkc) val=$&half rise=2 targ v(dout) val=$&half rise=1 td=62.5n
  if first < half
    let decide_ns_$&index = resolve_s*1e9
    let input_mv_$&index = step*1e3
    print input_mv_$&index decide_ns_$&index
  else
    echo "comp_sweep: the first decision did not pull DOUT low at step $&index"
  end
  let index = index + 1
end
.endc

.end
