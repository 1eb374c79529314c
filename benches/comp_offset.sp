huscal comparator input offset by bisection

.param vdd=1.2
* Lowest common mode of X at a decision in the converter: its x_cm_min_v was 0.576 of VDD
* at tt, ss_cold and ff_hot alike (0.691, 0.622 and 0.768 V)
.param vcm={0.575*vdd}
.param vdiff=0
.param tr=100p
.param trise=5n
.param tdecide=15n

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* array drive at the trial difference
VIP sp 0 DC {vcm+vdiff/2}
VIN sn 0 DC {vcm-vdiff/2}
XRP sp inp vss rppd w=1u l=6u
XRN sn inn vss rppd w=1u l=6u
XCP inp vss cap_cmim w=38.2u l=38.2u
XCN inn vss cap_cmim w=38.2u l=38.2u

* standard-cell clock drive, one rising edge
VCK ck 0 PWL(0 0 {trise} 0 {trise+tr} {vdd})
RCK ck clkc 200

XDUT vdd vss inp inn clkc dout huscal_comp

* standard-cell input load on DOUT
XLN dl dout vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.215p ad=0.215p ps=2.06u pd=2.06u
XLP dl dout vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.325p ad=0.325p ps=2.82u pd=2.82u
CDL dl vss 2f

* SR latch starts at DOUT high, as in the comparator bench
.ic v(xdut.q_n)=0 v(xdut.q)={vdd}

.save v(dout) v(vdd)

.control
* Halve a window of +-10 mV twelve times, about seven sigma of the offset budget either side.
* A high DOUT means the input lies above the offset, so the offset is in the lower half.
set low = -10e-3
set high = 10e-3
repeat 12
  let trial = ($low + $high)/2
  set trial = "$&trial"
  alterparam vdiff = $trial
  reset
  tran 10p 15n
  let level = v(dout)[length(v(dout))-1]
  let half = v(vdd)[0]/2
  if level > half
    set high = "$trial"
  else
    set low = "$trial"
  end
end

* Confirm the result 50 uV either side, on the same mismatch sample
let trial = $high + 50e-6
set trial = "$&trial"
alterparam vdiff = $trial
reset
tran 10p 15n
let level = v(dout)[length(v(dout))-1]
let half = v(vdd)[0]/2
if level > half
  set above = 1
end
let trial = $low - 50e-6
set trial = "$&trial"
alterparam vdiff = $trial
reset
tran 10p 15n
let level = v(dout)[length(v(dout))-1]
let half = v(vdd)[0]/2
if level < half
  set below = 1
end

* Print no figure unless the decisions agree and the offset lies inside the window
let offset_mv = ($low + $high)/2*1e3
if $?above & $?below
  if abs(offset_mv) < 9.9
    echo "comp_offset: offset after twelve halvings of +-10 mV, confirmed 50 uV either side"
    print offset_mv
  else
    echo "comp_offset: the offset lies at the edge of the +-10 mV window, no figure"
  end
else
  echo "comp_offset: the decisions 50 uV either side disagree with the search, no figure"
end
.endc

.end
