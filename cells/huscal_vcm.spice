* huscal common-mode source

.subckt huscal_vcm VDD VSS VCM

* Divide VDD by ten equal segments, four above VCM and six below
* Each segment is about 9 kohm of rhigh, so the string draws about 13 uA at 1.2 V. Its Thevenin resistance of
* about 22 kohm with the decoupling below gives a time constant near 0.2 us, so VCM settles within a few
* conversions of power-up.
XRU1 VDD U1 VSS rhigh w=2u l=12u
XRU2 U1 U2 VSS rhigh w=2u l=12u
XRU3 U2 U3 VSS rhigh w=2u l=12u
XRU4 U3 VCM VSS rhigh w=2u l=12u
XRL1 VCM L1 VSS rhigh w=2u l=12u
XRL2 L1 L2 VSS rhigh w=2u l=12u
XRL3 L2 L3 VSS rhigh w=2u l=12u
XRL4 L3 L4 VSS rhigh w=2u l=12u
XRL5 L4 L5 VSS rhigh w=2u l=12u
XRL6 L5 VSS VSS rhigh w=2u l=12u

* Decoupling
* About 9.6 pF takes the charge that the precharge pushes in through the reset switches. In the
* converter run at tt VCM rose by about 0.14 V in cycle 15, and the tracking charge of cycle 0
* took it back.
XCD1 VCM VSS cap_cmim w=40u l=40u
XCD2 VCM VSS cap_cmim w=40u l=40u
XCD3 VCM VSS cap_cmim w=40u l=40u
XCD4 VCM VSS cap_cmim w=40u l=40u

.ends huscal_vcm
