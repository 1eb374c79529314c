huscal reference current at power-up

* Analog core as the macro wires it
.include "$ROOT/cells/huscal.spice"

* Supply ramp and reference under the datasheet rule
* VDD rises over 10 us. VREF follows it at most 0.3 V above, up to its own value, through 20 ohm with no
* decoupling, so the whole current that the core takes from VREF passes VIREF.
VDDS VDDS 0 PWL(0 0 10u {vdd})
RDDS VDDS VDD 1
VSS VSS 0 0
BREFS VREFS 0 V=min({vref}, v(vdd) + 0.3)
RREF VREFS VREFM 20
VIREF VREFM VREF 0

* Logic lines at fixed levels, in place of the logic
* The logic's outputs follow VDD, so a high line is a copy of it. The core sits in cycle 15 of a frame, RST
* and PRE high with every code line low, so each plate is driven toward VREF as both supplies rise. At 11 us
* HOLD drives every plate to VSS for the code 0, and at 12 us PRE lifts them all at once: that precharge is
* the reference's largest draw in a conversion.
EHI HI 0 VDD 0 1
VLO LO 0 0
VPREW PREW 0 PWL(0 1 11u 1 11.0001u 0 12u 0 12.0001u 1)
BPRE PRE 0 V=v(hi)*v(prew)
BHOLD HOLD 0 V=v(hi)*(1 - v(prew))

* Analog core at a code of 0, no cal plate selected and no dither
XCORE VDD VSS VREF LO LO LO HI HOLD PRE LO
+ LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO DOUT
+ LO LO LO huscal_core

.save i(viref) v(vdd) v(vref) v(xcore.bp10) v(xcore.bn10)
.tran 1n 12.2u

* Largest current from VREF while the supplies rise, and in the precharge after it
.meas tran ramp_peak max par('abs(i(viref))') from=0 to=10.5u
.meas tran ramp_start find i(viref) at=10n
.meas tran precharge_peak max par('abs(i(viref))') from=11.9u to=12.2u
.meas tran plate_start find v(xcore.bp10) at=11.9u
.meas tran plate_end find v(xcore.bp10) at=12.2u
.meas tran ramp_peak_ua param='ramp_peak*1e6'
.meas tran precharge_peak_ua param='precharge_peak*1e6'
.meas tran peak_ratio param='ramp_peak/precharge_peak'

.end
