* huscal calibration capacitor drivers
* Drives the 20 cal plates of one side between VSS and VREF from the trim code.
* One cal unit moves the input 0.243 LSB at tt, 0.242 to 0.244 over corners (cal_step, extracted array).

* One cal plate driver
* The output stage runs from VREF, so the plate swings exactly between VSS and VREF.
.subckt huscal_cal_sw_bit VDD VSS VREF CAL K

* Invert the control
XMIP CALB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIN CALB CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* Drive the plate
* At most 8 units load the plate, so minimum devices settle it in well under 1 ns. The PMOS is
* 3.3 times the NMOS for equal resistance at VREF and at VSS, as in the main drivers.
XMOP K CALB VREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMON K CALB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* Wire estimate until the cell is drawn
CWB CALB VSS 0.5f

.ends huscal_cal_sw_bit

.subckt huscal_cal_sw VDD VSS VREF CAL19 CAL18 CAL17 CAL16 CAL15 CAL14 CAL13 CAL12 CAL11 CAL10 CAL9 CAL8 CAL7 CAL6 CAL5 CAL4 CAL3 CAL2 CAL1 CAL0
+ K19 K18 K17 K16 K15 K14 K13 K12 K11 K10 K9 K8 K7 K6 K5 K4 K3 K2 K1 K0

* Drivers of the 20 cal plates
XB19 VDD VSS VREF CAL19 K19 huscal_cal_sw_bit
XB18 VDD VSS VREF CAL18 K18 huscal_cal_sw_bit
XB17 VDD VSS VREF CAL17 K17 huscal_cal_sw_bit
XB16 VDD VSS VREF CAL16 K16 huscal_cal_sw_bit
XB15 VDD VSS VREF CAL15 K15 huscal_cal_sw_bit
XB14 VDD VSS VREF CAL14 K14 huscal_cal_sw_bit
XB13 VDD VSS VREF CAL13 K13 huscal_cal_sw_bit
XB12 VDD VSS VREF CAL12 K12 huscal_cal_sw_bit
XB11 VDD VSS VREF CAL11 K11 huscal_cal_sw_bit
XB10 VDD VSS VREF CAL10 K10 huscal_cal_sw_bit
XB9 VDD VSS VREF CAL9 K9 huscal_cal_sw_bit
XB8 VDD VSS VREF CAL8 K8 huscal_cal_sw_bit
XB7 VDD VSS VREF CAL7 K7 huscal_cal_sw_bit
XB6 VDD VSS VREF CAL6 K6 huscal_cal_sw_bit
XB5 VDD VSS VREF CAL5 K5 huscal_cal_sw_bit
XB4 VDD VSS VREF CAL4 K4 huscal_cal_sw_bit
XB3 VDD VSS VREF CAL3 K3 huscal_cal_sw_bit
XB2 VDD VSS VREF CAL2 K2 huscal_cal_sw_bit
XB1 VDD VSS VREF CAL1 K1 huscal_cal_sw_bit
XB0 VDD VSS VREF CAL0 K0 huscal_cal_sw_bit

.ends huscal_cal_sw
