* huscal capacitor array

* Unit capacitor
* 1.145 um square is the smallest that clears MIM.f (1.30 um2), about 2.15 fF with its fringe.
* PLUS (top plate) faces the top-plate net, so the larger bottom-plate parasitic hangs on a driven node.
.subckt huscal_cu top bottom
XC top bottom cap_cmim w=1.145u l=1.145u
.ends huscal_cu

* Binary groups of units
* Every unit stays an instance of its own, so each draws its own mismatch and no segment
* drifts from its units at the capacitor corners.
.subckt huscal_cu2 top bottom
X1 top bottom huscal_cu
X2 top bottom huscal_cu
.ends huscal_cu2

.subckt huscal_cu4 top bottom
X1 top bottom huscal_cu2
X2 top bottom huscal_cu2
.ends huscal_cu4

.subckt huscal_cu8 top bottom
X1 top bottom huscal_cu4
X2 top bottom huscal_cu4
.ends huscal_cu8

.subckt huscal_cu16 top bottom
X1 top bottom huscal_cu8
X2 top bottom huscal_cu8
.ends huscal_cu16

.subckt huscal_cu32 top bottom
X1 top bottom huscal_cu16
X2 top bottom huscal_cu16
.ends huscal_cu32

.subckt huscal_cu64 top bottom
X1 top bottom huscal_cu32
X2 top bottom huscal_cu32
.ends huscal_cu64

.subckt huscal_cu128 top bottom
X1 top bottom huscal_cu64
X2 top bottom huscal_cu64
.ends huscal_cu128

.subckt huscal_cu256 top bottom
X1 top bottom huscal_cu128
X2 top bottom huscal_cu128
.ends huscal_cu256

.subckt huscal_cu512 top bottom
X1 top bottom huscal_cu256
X2 top bottom huscal_cu256
.ends huscal_cu512

* One side: main DAC, cal arrays, coupling capacitor and dither plates
.subckt huscal_half X K B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0
+ C19 C18 C17 C16 C15 C14 C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 D T2 T1 T0 VSS

* Main capacitors C9..C0 and the dummy
XM10 X B10 huscal_cu512
XM9 X B9 huscal_cu256
XM8 X B8 huscal_cu128
XM7 X B7 huscal_cu64
XM6 X B6 huscal_cu32
XM5 X B5 huscal_cu16
XM4 X B4 huscal_cu8
XM3 X B3 huscal_cu4
XM2 X B2 huscal_cu2
XM1 X B1 huscal_cu
XM0 X B0 huscal_cu

* Cal arrays of C9..C5 on K, 1 2 4 8 units each
XK19 K C19 huscal_cu8
XK18 K C18 huscal_cu4
XK17 K C17 huscal_cu2
XK16 K C16 huscal_cu
XK15 K C15 huscal_cu8
XK14 K C14 huscal_cu4
XK13 K C13 huscal_cu2
XK12 K C12 huscal_cu
XK11 K C11 huscal_cu8
XK10 K C10 huscal_cu4
XK9 K C9 huscal_cu2
XK8 K C8 huscal_cu
XK7 K C7 huscal_cu8
XK6 K C6 huscal_cu4
XK5 K C5 huscal_cu2
XK4 K C4 huscal_cu
XK3 K C3 huscal_cu8
XK2 K C2 huscal_cu4
XK1 K C1 huscal_cu2
XK0 K C0 huscal_cu

* Coupling capacitor CA, 78 units
* CA equals the whole capacitance of K, so one unit on K weighs half a unit on X and a
* cal LSB is a quarter of a main LSB.
XA64 X K huscal_cu64
XA8 X K huscal_cu8
XA4 X K huscal_cu4
XA2 X K huscal_cu2

* Dither plates on D, and one unit from D to K
* D holds about 8 units, so a plate of n units weighs n/8 of a cal unit on K: an eighth, a quarter and a half
* of C5's cal step. K faces the coupling unit's top plate and D its bottom plate, so the bottom plate's
* parasitic loads D, which only scales the three weights alike. The N side carries the same as a dummy load,
* so that both K nodes see the same capacitance.
XD K D huscal_cu
XT2 D T2 huscal_cu4
XT1 D T1 huscal_cu2
XT0 D T0 huscal_cu
.ends huscal_half

.subckt huscal_array XP XN KP KN BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0
+ DP DN TP2 TP1 TP0 TN2 TN1 TN0 VSS
XSIDEP XP KP BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ CP19 CP18 CP17 CP16 CP15 CP14 CP13 CP12 CP11 CP10 CP9 CP8 CP7 CP6 CP5 CP4 CP3 CP2 CP1 CP0 DP TP2 TP1 TP0 VSS huscal_half
XSIDEN XN KN BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ CN19 CN18 CN17 CN16 CN15 CN14 CN13 CN12 CN11 CN10 CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0 DN TN2 TN1 TN0 VSS huscal_half
.ends huscal_array
