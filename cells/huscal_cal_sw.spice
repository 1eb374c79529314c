* huscal cal plate drivers, sampling switches and dither plates

* One cal plate
* A set plate (SEL high) tracks VIN while SMPR is high. Its driver lets go of it while ENB is high, from
* SMP rising until about 1 ns after SMP falls, and SMPR rises only after ENB, so the driver and the switch
* never conduct together. A clear plate keeps its driver throughout.
.subckt huscal_cal_sw_bit VDD VSS VREF VIN EN ENB SMPR SMPRB SEL CAL K wn=0.5u wp=1u

* Invert the controls
XMSP SELB SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ drives the wide PMOS of the switch
XMSN SELB SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMCP CALB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum inverter, two gates
XMCN CALB CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* Drive the plate
* Each output device has an enable in series, made of two parallel devices that are off together only on a
* set plate while ENB is high. The pull-up source is VREF with its well on VDD, so the plate swings exactly
* between VSS and VREF.
XMPE1 PU SEL VREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ as the output device, in series with it
XMPE2 PU ENB VREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPO K CALB PU VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ 3.3 times the NMOS for equal resistance at VREF and VSS
XMNO K CALB PD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum: even the 79 fF plate settles well inside a bit cycle through the pair
XMNE1 PD SELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMNE2 PD EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* Sample the input
* The outer devices of each stack follow SEL and the middle ones SMPR, so a clear plate keeps two devices off
* while the input tracks. Two off devices in series leak about a third of one at ff, 125 C. A longer channel would
* not help: this kit's NMOS leaks more at 0.5 um than at 0.13 um, since the halo raises the short device's
* threshold.
XSN1 VIN SEL SA VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)} $ sized to the plate with its wiring
XSN2 SA SMPR SB VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
XSN3 SB SEL K VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
XSP1 VIN SELB SA VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)} $ twice the NMOS, carries the upper half of the input
XSP2 SA SMPRB SB VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
XSP3 SB SELB K VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}

* Wire estimates until the cell is drawn
CWSELB SELB VSS 0.5f
CWCALB CALB VSS 0.5f
CWPU PU VSS 0.3f
CWPD PD VSS 0.3f
CWSA SA VSS 0.3f
CWSB SB VSS 0.3f

.ends huscal_cal_sw_bit

* One dither plate
* The plate takes DTH while EN is high and VSS otherwise. Like the cal drivers, the pull-up source is VREF
* with its well on VDD.
.subckt huscal_cal_sw_dither VDD VSS VREF EN DTH T

* Gate the bit with the enable
XMAP TB DTH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum NAND, two gates
XMBP TB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMAN TB DTH NM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ twice minimum, two in series
XMBN NM EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* Drive the plate
XMOP T TB VREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ 3.3 times the NMOS for equal resistance at VREF and VSS
XMON T TB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum: the largest plate holds 4 units and a short bus

* Wire estimates until the cell is drawn
CWTB TB VSS 0.3f
CWNM NM VSS 0.3f
CWT T VSS 1f

.ends huscal_cal_sw_dither

.subckt huscal_cal_sw VDD VSS VREF VIN VDUM SMP
+ SEL19 SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ CAL19 CAL18 CAL17 CAL16 CAL15 CAL14 CAL13 CAL12 CAL11 CAL10 CAL9 CAL8 CAL7 CAL6 CAL5 CAL4 CAL3 CAL2 CAL1 CAL0
+ K19 K18 K17 K16 K15 K14 K13 K12 K11 K10 K9 K8 K7 K6 K5 K4 K3 K2 K1 K0
+ RST DTH2 DTH1 DTH0 T2 T1 T0 D

* Delay the falling edge of SMP into ENB
* The starved pull-up of SD holds ENB for about 1 ns after SMP falls, so the switches are open before any
* driver takes its plate.
XMD1P SD SMP VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ starved, sets the gap
XMD1N SD SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMD2P ENB SD VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ fans out to 20 plates
XMD2N ENB SD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMD3P EN ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ fans out to 20 minimum gates
XMD3N EN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
CWSD SD VSS 2f

* Delay the rising edge of SMP into SMPR
* The starved pull-down of SR holds the switches open for about 0.6 ns after SMP rises, while ENB releases the
* drivers at once.
XMR1P SR SMP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ fast, the switches open at once
XMR1N SR SMP VSS VSS sg13_lv_nmos w=0.15u l=3u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ starved, the long channel sets the gap
XMR2P SMPR SR VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u $ 19 um of NMOS gates on SMPR
XMR2N SMPR SR VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMR3P SMPRB SMPR VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.392p ad=1.392p ps=10.18u pd=10.18u $ 37 um of PMOS gates on SMPRB
XMR3N SMPRB SMPR VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
CWSR SR VSS 2f

* Drivers and sampling switches of the 20 cal plates
* The extracted array loads the plates of 1, 2, 4 and 8 units of each capacitor with about 28, 37, 54 and
* 79 fF, most of it wiring between neighbouring cal nets, so the switch widths follow those loads. Both
* devices are weak near 0.55 V at ss_cold, where each plate tracks with a time constant near 20 ns.
XB19 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL19 CAL19 K19 huscal_cal_sw_bit wn=1.5u wp=3u
XB18 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL18 CAL18 K18 huscal_cal_sw_bit wn=1u wp=2u
XB17 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL17 CAL17 K17 huscal_cal_sw_bit wn=0.7u wp=1.4u
XB16 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL16 CAL16 K16 huscal_cal_sw_bit wn=0.5u wp=1u
XB15 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL15 CAL15 K15 huscal_cal_sw_bit wn=1.5u wp=3u
XB14 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL14 CAL14 K14 huscal_cal_sw_bit wn=1u wp=2u
XB13 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL13 CAL13 K13 huscal_cal_sw_bit wn=0.7u wp=1.4u
XB12 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL12 CAL12 K12 huscal_cal_sw_bit wn=0.5u wp=1u
XB11 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL11 CAL11 K11 huscal_cal_sw_bit wn=1.5u wp=3u
XB10 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL10 CAL10 K10 huscal_cal_sw_bit wn=1u wp=2u
XB9 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL9 CAL9 K9 huscal_cal_sw_bit wn=0.7u wp=1.4u
XB8 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL8 CAL8 K8 huscal_cal_sw_bit wn=0.5u wp=1u
XB7 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL7 CAL7 K7 huscal_cal_sw_bit wn=1.5u wp=3u
XB6 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL6 CAL6 K6 huscal_cal_sw_bit wn=1u wp=2u
XB5 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL5 CAL5 K5 huscal_cal_sw_bit wn=0.7u wp=1.4u
XB4 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL4 CAL4 K4 huscal_cal_sw_bit wn=0.5u wp=1u
XB3 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL3 CAL3 K3 huscal_cal_sw_bit wn=1.5u wp=3u
XB2 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL2 CAL2 K2 huscal_cal_sw_bit wn=1u wp=2u
XB1 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL1 CAL1 K1 huscal_cal_sw_bit wn=0.7u wp=1.4u
XB0 VDD VSS VREF VIN EN ENB SMPR SMPRB SEL0 CAL0 K0 huscal_cal_sw_bit wn=0.5u wp=1u

* Dummy load on VDUM
* The two devices of each stack that a clear plate holds off while the input tracks, from VDUM to VSS, so that
* VINN carries the leakage that the clear plates draw from VINP. The dummy needs no mismatch of its own, so
* each device stands for the five plates of its size with m=5.
XDN0A VDUM VSS D0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u m=5
XDN0B D0 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u m=5
XDP0A VDUM VDD D0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=5
XDP0B D0 VDD VSS VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=5
CWD0 D0 VSS 1.5f
XDN1A VDUM VSS D1 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u m=5
XDN1B D1 VSS VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u m=5
XDP1A VDUM VDD D1 VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.406p ad=0.406p ps=3.38u pd=3.38u m=5
XDP1B D1 VDD VSS VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.406p ad=0.406p ps=3.38u pd=3.38u m=5
CWD1 D1 VSS 1.5f
XDN2A VDUM VSS D2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=5
XDN2B D2 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u m=5
XDP2A VDUM VDD D2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u m=5
XDP2B D2 VDD VSS VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u m=5
CWD2 D2 VSS 1.5f
XDN3A VDUM VSS D3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u m=5
XDN3B D3 VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u m=5
XDP3A VDUM VDD D3 VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u m=5
XDP3B D3 VDD VSS VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u m=5
CWD3 D3 VSS 1.5f

* Order the reset of D against the dither plates
* RD follows RST about 1 ns late on both edges. The plates take DTH only while RST and RD are both low, and the
* switch closes only while both are high. When RST rises, the plates fall to VSS before D is tied, so D only
* returns to VSS and never falls below it with the switch on, which would put VDD plus the step across its gate.
* When RST falls, D floats before the plates step, and the step comes after the X and K switches have opened.
XMQ1P RDB RST VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ starved, holds RD high about 1 ns after RST falls
XMQ1N RDB RST VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ starved, four times the PMOS length against its higher mobility; at 2 um the gap after RST rose was 0.3 ns
XMQ2P RD RDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ squares up the slow edge
XMQ2N RD RDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMQ3P RSTB RST VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum inverter, two gates
XMQ3N RSTB RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* Enable the dither plates while RST and RD are low
XMQ4P QM RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ NOR2, fans out to 3 NAND gates
XMQ5P DEN RD QM VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMQ4N DEN RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMQ5N DEN RD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* Close the switch while RST and RD are high
XMQ6P GM RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ NOR2 into one minimum gate
XMQ7P GD RDB GM VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMQ6N GD RSTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMQ7N GD RDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* Reset switch of D
* D stays between VSS and about 0.8 V, so an NMOS to VSS suffices. Minimum size: D holds about 22 fF, and
* the smallest junction on D keeps the load outside the extracted weights small.
XMRD D GD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* Dither plates
XT2 VDD VSS VREF DEN DTH2 T2 huscal_cal_sw_dither
XT1 VDD VSS VREF DEN DTH1 T1 huscal_cal_sw_dither
XT0 VDD VSS VREF DEN DTH0 T0 huscal_cal_sw_dither

* Wire estimates until the cell is drawn
CWRDB RDB VSS 2f
CWRD RD VSS 0.5f
CWRSTB RSTB VSS 0.5f
CWQM QM VSS 0.3f
CWGM GM VSS 0.3f
CWDEN DEN VSS 1f
CWGD GD VSS 0.5f
CWD D VSS 0.5f
CWEN EN VSS 5f
CWENB ENB VSS 5f
CWSMPR SMPR VSS 5f
CWSMPRB SMPRB VSS 5f
CWVIN VIN VSS 5f
CWVDUM VDUM VSS 5f

.ends huscal_cal_sw
