* huscal macro

* Cal plates of both sides with their sampling switches, and the dither plates
* Both sides sample VINP. An N-side plate subtracts its weight from the DAC, and VINP enters the N side's
* charge with the negative sign, so the plate subtracts it from the input too. VINN carries the dummy load.
* Only the P side dithers. The N side's dither plates stay at VSS, as a load on KN equal to the P side's.
.subckt huscal_cal VDD VSS VREF VINP VINN SMP RST DTH2 DTH1 DTH0
+ CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10 CALP9 CALP8 CALP7 CALP6 CALP5 CALP4 CALP3 CALP2 CALP1 CALP0
+ CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11 CALN10 CALN9 CALN8 CALN7 CALN6 CALN5 CALN4 CALN3 CALN2 CALN1 CALN0
+ SELP19 SELP18 SELP17 SELP16 SELP15 SELP14 SELP13 SELP12 SELP11 SELP10 SELP9 SELP8 SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN19 SELN18 SELN17 SELN16 SELN15 SELN14 SELN13 SELN12 SELN11 SELN10 SELN9 SELN8 SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ TP2 TP1 TP0 DP TN2 TN1 TN0 DN
XCALP VDD VSS VREF VINP VINN SMP
+ SELP19 SELP18 SELP17 SELP16 SELP15 SELP14 SELP13 SELP12 SELP11 SELP10 SELP9 SELP8 SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10 CALP9 CALP8 CALP7 CALP6 CALP5 CALP4 CALP3 CALP2 CALP1 CALP0
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ RST DTH2 DTH1 DTH0 TP2 TP1 TP0 DP huscal_cal_sw
XCALN VDD VSS VREF VINP VINN SMP
+ SELN19 SELN18 SELN17 SELN16 SELN15 SELN14 SELN13 SELN12 SELN11 SELN10 SELN9 SELN8 SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0
+ CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11 CALN10 CALN9 CALN8 CALN7 CALN6 CALN5 CALN4 CALN3 CALN2 CALN1 CALN0
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ RST VSS VSS VSS TN2 TN1 TN0 DN huscal_cal_sw
.ends huscal_cal

* Analog core
* The comparator sees XN on its positive input, so DOUT = 1 means the input lies above the trial.
.subckt huscal_core VDD VSS VREF VINP VINN SMP RST HOLD PRE CLKC
+ DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10
+ CALP9 CALP8 CALP7 CALP6 CALP5 CALP4 CALP3 CALP2 CALP1 CALP0
+ CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11 CALN10
+ CALN9 CALN8 CALN7 CALN6 CALN5 CALN4 CALN3 CALN2 CALN1 CALN0
+ SELP19 SELP18 SELP17 SELP16 SELP15 SELP14 SELP13 SELP12 SELP11 SELP10 SELP9 SELP8 SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN19 SELN18 SELN17 SELN16 SELN15 SELN14 SELN13 SELN12 SELN11 SELN10 SELN9 SELN8 SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 DOUT
+ DTH2 DTH1 DTH0

* Sampling switches
XBOOTP VDD VSS SMP VINP BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 huscal_boot
XBOOTN VDD VSS SMP VINN BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 huscal_boot

* Bottom-plate drivers and top-plate reset
XSWP VDD VSS VREF VCM SMP RST HOLD PRE DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 XP KP huscal_cdac_sw
XSWN VDD VSS VREF VCM SMP RST HOLD PRE DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 XN KN huscal_cdac_sw

* Cal and dither plates
XCAL VDD VSS VREF VINP VINN SMP RST DTH2 DTH1 DTH0
+ CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10 CALP9 CALP8 CALP7 CALP6 CALP5 CALP4 CALP3 CALP2 CALP1 CALP0
+ CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11 CALN10 CALN9 CALN8 CALN7 CALN6 CALN5 CALN4 CALN3 CALN2 CALN1 CALN0
+ SELP19 SELP18 SELP17 SELP16 SELP15 SELP14 SELP13 SELP12 SELP11 SELP10 SELP9 SELP8 SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN19 SELN18 SELN17 SELN16 SELN15 SELN14 SELN13 SELN12 SELN11 SELN10 SELN9 SELN8 SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ TP2 TP1 TP0 DP TN2 TN1 TN0 DN huscal_cal

* Capacitor array
XARRAY XP XN KP KN BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ DP DN TP2 TP1 TP0 TN2 TN1 TN0 VSS huscal_array

* Comparator and common mode
XCOMP VDD VSS XN XP CLKC DOUT huscal_comp
XVCM VDD VSS VCM huscal_vcm

* Wire estimate on the comparator output
CWDOUT DOUT VSS 5f
.ends huscal_core

* Macro with its logic
.subckt huscal VDD VSS VREF VINP VINN CLK RST_N TRIM_MODE
+ TRIM_IN24 TRIM_IN23 TRIM_IN22 TRIM_IN21 TRIM_IN20 TRIM_IN19 TRIM_IN18 TRIM_IN17 TRIM_IN16 TRIM_IN15 TRIM_IN14 TRIM_IN13 TRIM_IN12
+ TRIM_IN11 TRIM_IN10 TRIM_IN9 TRIM_IN8 TRIM_IN7 TRIM_IN6 TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 DVALID
+ TRIM_OUT24 TRIM_OUT23 TRIM_OUT22 TRIM_OUT21 TRIM_OUT20 TRIM_OUT19 TRIM_OUT18 TRIM_OUT17 TRIM_OUT16 TRIM_OUT15 TRIM_OUT14
+ TRIM_OUT13 TRIM_OUT12 TRIM_OUT11 TRIM_OUT10 TRIM_OUT9 TRIM_OUT8 TRIM_OUT7 TRIM_OUT6 TRIM_OUT5 TRIM_OUT4 TRIM_OUT3 TRIM_OUT2
+ TRIM_OUT1 TRIM_OUT0 TRIM_DONE
XCORE VDD VSS VREF VINP VINN SMP RST HOLD PRE CLKC
+ DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10 CALP9 CALP8 CALP7 CALP6 CALP5 CALP4 CALP3 CALP2 CALP1 CALP0
+ CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11 CALN10 CALN9 CALN8 CALN7 CALN6 CALN5 CALN4 CALN3 CALN2 CALN1 CALN0
+ SELP19 SELP18 SELP17 SELP16 SELP15 SELP14 SELP13 SELP12 SELP11 SELP10 SELP9 SELP8 SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN19 SELN18 SELN17 SELN16 SELN15 SELN14 SELN13 SELN12 SELN11 SELN10 SELN9 SELN8 SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 DOUT
+ DTH2 DTH1 DTH0 huscal_core
XLOGIC CLK RST_N TRIM_MODE
+ TRIM_IN24 TRIM_IN23 TRIM_IN22 TRIM_IN21 TRIM_IN20 TRIM_IN19 TRIM_IN18 TRIM_IN17 TRIM_IN16 TRIM_IN15 TRIM_IN14 TRIM_IN13 TRIM_IN12
+ TRIM_IN11 TRIM_IN10 TRIM_IN9 TRIM_IN8 TRIM_IN7 TRIM_IN6 TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 DOUT
+ SMP RST HOLD PRE CLKC
+ DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ CALP19 CALP18 CALP17 CALP16 CALP15 CALP14 CALP13 CALP12 CALP11 CALP10 CALP9 CALP8 CALP7 CALP6 CALP5 CALP4 CALP3 CALP2 CALP1 CALP0
+ CALN19 CALN18 CALN17 CALN16 CALN15 CALN14 CALN13 CALN12 CALN11 CALN10 CALN9 CALN8 CALN7 CALN6 CALN5 CALN4 CALN3 CALN2 CALN1 CALN0
+ SELP19 SELP18 SELP17 SELP16 SELP15 SELP14 SELP13 SELP12 SELP11 SELP10 SELP9 SELP8 SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN19 SELN18 SELN17 SELN16 SELN15 SELN14 SELN13 SELN12 SELN11 SELN10 SELN9 SELN8 SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0
+ DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 DVALID
+ TRIM_OUT24 TRIM_OUT23 TRIM_OUT22 TRIM_OUT21 TRIM_OUT20 TRIM_OUT19 TRIM_OUT18 TRIM_OUT17 TRIM_OUT16 TRIM_OUT15 TRIM_OUT14
+ TRIM_OUT13 TRIM_OUT12 TRIM_OUT11 TRIM_OUT10 TRIM_OUT9 TRIM_OUT8 TRIM_OUT7 TRIM_OUT6 TRIM_OUT5 TRIM_OUT4 TRIM_OUT3 TRIM_OUT2
+ TRIM_OUT1 TRIM_OUT0 TRIM_DONE DTH0 DTH1 DTH2 huscal_logic
.ends huscal
