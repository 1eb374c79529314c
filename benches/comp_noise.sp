huscal comparator input noise, an estimate from .noise

.param vdd=1.2
* Lowest common mode of X at a decision in the converter: its x_cm_min_v was 0.576 of VDD
* at tt, ss_cold and ff_hot alike (0.691, 0.622 and 0.768 V)
.param vcm={0.575*vdd}
.param tr=100p
.param tclk=5n

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* inputs at the lowest common mode, differential source for .noise
VCM sn 0 DC {vcm}
VID sp sn DC 0 AC 1

* one rising clock edge for the transient, held high for .noise
VCK ck 0 PWL(0 0 {tclk} 0 {tclk+tr} {vdd})
VCKHIGH ckhigh ck DC 0
RCK ckhigh clkc 200

XDUT vdd vss sp sn clkc dout huscal_comp

* standard-cell input load on DOUT
XLN dl dout vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.215p ad=0.215p ps=2.06u pd=2.06u
XLP dl dout vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.325p ad=0.325p ps=2.82u pd=2.82u
CDL dl vss 2f

* Hold the preamplifier outputs at their mid-integration level for .noise. The resistors are noiseless,
* since the real load is the integrating capacitance, and are opened for the transient.
VHOLD hold 0 DC {vdd}
RHP hold xdut.pre_p 100 noisy=0
RHN hold xdut.pre_n 100 noisy=0

.control
echo "comp_noise: transient for the integration time"
alter rhp = 1e15
alter rhn = 1e15
tran 5p 30n
let vdd_level = v(vdd)[0]
let start = vdd_level/2
let onset = 0.1*v(vdd)[0]
let latch = v(xdut.decide_p)+v(xdut.decide_n)
let ends = (v(xdut.pre_p)+v(xdut.pre_n))/2
meas tran t_start WHEN v(clkc)=$&start RISE=1
meas tran t_latch WHEN latch=$&onset RISE=1
let t_int = t_latch - t_start
let t_mid = t_start + t_int/2
meas tran v_mid FIND ends AT=$&t_mid
let f_high = 1/(2*t_int)
let integration_ns = t_int*1e9
print integration_ns
echo "comp_noise: preamplifier held at $&v_mid V, .noise up to $&f_high Hz"
alter rhp = 100
alter rhn = 100
alter vhold dc = $&v_mid
alter vckhigh dc = $&vdd_level
noise v(xdut.pre_p,xdut.pre_n) vid dec 50 100k $&f_high
setplot noise1
echo "comp_noise: input density of the kit devices at the band edges"
let density_low_nv = inoise_spectrum[0]*1e9
let density_high_nv = inoise_spectrum[length(inoise_spectrum)-1]*1e9
print density_low_nv density_high_nv
setplot noise2
let noise_mv = inoise_total*1e3
* Print no figure when the kit devices are silent, so that the row fails rather than passes on zero.
if noise1.density_high_nv > 0.1
  echo "comp_noise: estimate from .noise, preamplifier, 100 kHz to 1/(2 T_int)"
  print noise_mv
else
  echo "comp_noise: the devices make no noise in .noise, no estimate"
end
.endc

.end
