* huscal bottom-plate drivers and top-plate reset

* One bottom-plate driver
* The PMOS pulls the plate to VREF when HE and D, or PE. The NMOS pulls it to VSS when NEB is
* low and D is low. Both are off while HE, PE and NEB are idle, which is the tracking state.
.subckt huscal_cdac_sw_plate VDD VSS VREF HE PE NEB D B wp=0.15u wn=0.15u

* Gate of the pull-up, an AOI21
XMA1 PM PE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMA2 PG HE PM VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMA3 PG D PM VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMA4 PG HE NM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMA5 NM D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMA6 PG PE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* Gate of the pull-down, a NOR2
XMB1 QM NEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMB2 NG D QM VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMB3 NG NEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMB4 NG D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* Plate driver
* The pull-up source is VREF with its well on VDD, so a gate at VDD keeps it off even with the
* plate tracking up to 1.05 V.
XMP B PG VREF VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
XMN B NG VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}

* Wire estimates until the cell is drawn
CWPG PG VSS 1f
CWNG NG VSS 1f

.ends huscal_cdac_sw_plate

.subckt huscal_cdac_sw VDD VSS VREF VCM SMP RST HOLD PRE D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 X K

* Delay the falling edge of SMP
* The starved pull-up of SD1 sets a gap of about 1 ns, so the sampling gates are at VSS
* before any driver turns on.
XMD1P SD1 SMP VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ starved, sets the gap
XMD1N SD1 SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMD2P SD2 SD1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMD2N SD2 SD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
CWSD1 SD1 VSS 2f

* Enable the drivers while SMP and its delayed copy are low
* SMP itself pulls EN low, so the drivers let go as soon as SMP rises.
XME1 EM SMP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XME2 EN SD2 EM VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XME3 EN SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XME4 EN SD2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* Gate HOLD with the enable
XMH1 HEB HOLD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMH2 HEB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMH3 HEB HOLD HM VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMH4 HM EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMH5 HE HEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ fans out to 11 plates
XMH6 HE HEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* Gate PRE with the enable
XMP1 PEB PRE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP2 PEB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP3 PEB PRE PM2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP4 PM2 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP5 PE PEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ fans out to 11 plates
XMP6 PE PEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* Block the pull-downs during precharge
XMN1 NEB HE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ fans out to 11 plates
XMN2 NEB PEB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN3 NEB HE NM2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN4 NM2 PEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* Plate drivers
* The PMOS is 3.5 times the NMOS, so a plate at VREF and one at VSS have the same resistance. The
* comparator kicks both top plates alike, and plates that recover at unequal rates would turn that
* common-mode kick into a code-dependent error. Widths halve with the plate, to the minimum.
XDR10 VDD VSS VREF HE PE NEB D10 B10 huscal_cdac_sw_plate wp=14u wn=4u $ C9, tau about 0.2 ns
XDR9 VDD VSS VREF HE PE NEB D9 B9 huscal_cdac_sw_plate wp=7u wn=2u
XDR8 VDD VSS VREF HE PE NEB D8 B8 huscal_cdac_sw_plate wp=3.5u wn=1u
XDR7 VDD VSS VREF HE PE NEB D7 B7 huscal_cdac_sw_plate wp=1.75u wn=0.5u
XDR6 VDD VSS VREF HE PE NEB D6 B6 huscal_cdac_sw_plate wp=0.9u wn=0.25u
XDR5 VDD VSS VREF HE PE NEB D5 B5 huscal_cdac_sw_plate wp=0.5u wn=0.15u $ minimum NMOS from here down
XDR4 VDD VSS VREF HE PE NEB D4 B4 huscal_cdac_sw_plate wp=0.5u wn=0.15u
XDR3 VDD VSS VREF HE PE NEB D3 B3 huscal_cdac_sw_plate wp=0.5u wn=0.15u
XDR2 VDD VSS VREF HE PE NEB D2 B2 huscal_cdac_sw_plate wp=0.5u wn=0.15u
XDR1 VDD VSS VREF HE PE NEB D1 B1 huscal_cdac_sw_plate wp=0.5u wn=0.15u
XDR0 VDD VSS VREF HE PE NEB D0 B0 huscal_cdac_sw_plate wp=0.5u wn=0.15u

* Reset gate generator
* The same bootstrap as the sampling switches, referred to VCM, so GR sits near VCM + 0.9 VDD.
XMRCN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMRCP RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCR RCT RCB cap_cmim w=11.5u l=11.5u $ about 200 fF against some 25 fF on GR
XMRDP RSTD RSTB VDD VDD sg13_lv_pmos w=0.15u l=0.4u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ starved, holds RCB until GR is up
XMRDN RSTD RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMREP RSTBD RSTD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMREN RSTBD RSTD VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMRCH RCT GR VDD RCT sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMRCL RCB RSTBD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMRON GR RP RCT RCT sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRIN RCB GR VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRPU RP RST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMRPS RP RST RCB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMRPF RP GR RCB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMROC GR VDD ROFF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMROF ROFF RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* Reset switches of X and K
XMRX X GR VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ carries the tracking current of the whole side
XMRK K GR VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ K moves only through CA

* Wire estimates until the cell is drawn
CWHE HE VSS 5f
CWPE PE VSS 5f
CWNEB NEB VSS 5f
CWGR GR VSS 5f
CWRCT RCT VSS 2f
CWRCB RCB VSS 2f

.ends huscal_cdac_sw
