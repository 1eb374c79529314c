* huscal bootstrapped sampling switches

.subckt huscal_boot VDD VSS SMP VIN B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0

* Clock inverter
XMCN SMPB SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCP SMPB SMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* Boost capacitor
* About 390 fF against some 40 fF on G, so G sits near VIN + 0.9 VDD.
XCB CT CB cap_cmim w=16u l=16u

* Delay the release of CB
* CB must stay at VSS until G has passed a threshold. Released at once, CB floats with CT, and
* G charging from CT drags both below VSS, which overstresses XMPS.
XMDP SMPD SMPB VDD VDD sg13_lv_pmos w=0.15u l=0.4u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ starved, slow rising edge
XMDN SMPD SMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMEP SMPBD SMPD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ lets GC fall before CB and G are pulled
XMEN SMPBD SMPD VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ starved, slow falling edge

* Recharge the capacitor to VDD while off
* The PMOS wells ride on CT, which rises above VDD while the switches are on. XMCH is long and
* narrow because its gate sits at CT while on: with VIN near VSS, CT ends some 80 mV below VDD and
* the first cut's 1/0.13 um device conducted from VDD into the input at ff, 125 C and 1.08 V. With
* XMPU below, input_leakage there fell from 0.109 to 0.080 LSB (79 nA of leakage difference a side).
XMCH CT G VDD CT sg13_lv_pmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ refills CT in the 750 ns off: track_step 0.073 LSB at ff_hot
XMCL CB SMPBD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ at 1u XMPS saw 1.58 V as CB dipped at turn-on, ff_hot

* Connect the capacitor across gate and input while on
* XMIN and XMPF take a gate of their own, GC, which falls first when SMP falls. With XMIN off, CB can be
* pulled to VSS without loading the input, and CT and G fall with it before G is pulled down. On one shared
* gate, XMON kept feeding CT into G while XMOC pulled it down, and XMOC saw 1.77 V from drain to source.
XMON G P CT CT sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ lifts G in a fraction of a ns
XMONC GC P CT CT sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ small, so XMCC overpowers it at turn-off
XMIN CB GC VIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ CB follows VIN well inside the track window

* Steer the gate of XMON
* P starts from CB, not VSS, so XMON never sees VIN + VDD across its oxide.
XMPU P SMP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long: P follows VIN while on, and leaks from VDD
XMPS P SMP CB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPF P GC CB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* Pull GC to VSS as soon as SMP falls
* The cascodes at VDD keep the boosted gates off the oxide of the devices below them.
XMCC GC VDD OFFC VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ wide, so OFFC stays up while GC falls
XMCF OFFC SMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ narrow, sets the pull-down current

* Pull G to VSS after GC
* XMOF breaks the path as soon as SMP rises, and XMOD completes it only when SMPBD rises, once GC is down.
XMOC G VDD OFF VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ discharges G within 1 ns of SMP falling
XMOF OFF SMPB OFF2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMOD OFF2 SMPBD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* Sampling switches
* Width follows the plate, so every plate tracks with one time constant. Below 0.25 um the
* width stays at 0.15 um and the length grows instead.
XS10 B10 G VIN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ C9, 512 units
XS9 B9 G VIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ C8, 256 units
XS8 B8 G VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ C7, 128 units
XS7 B7 G VIN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ C6, 64 units
XS6 B6 G VIN VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.0725p ad=0.0725p ps=1.08u pd=1.08u $ C5, 32 units
XS5 B5 G VIN VSS sg13_lv_nmos w=0.15u l=0.16u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ C4, 16 units
XS4 B4 G VIN VSS sg13_lv_nmos w=0.15u l=0.31u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ C3, 8 units
XS3 B3 G VIN VSS sg13_lv_nmos w=0.15u l=0.62u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ C2, 4 units
XS2 B2 G VIN VSS sg13_lv_nmos w=0.15u l=1.25u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ C1, 2 units
XS1 B1 G VIN VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ C0, 1 unit
XS0 B0 G VIN VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ dummy, 1 unit

* Wire estimates until the cell is drawn
CWG G VSS 10f
CWCT CT VSS 3f
CWCB CB VSS 3f
CWP P VSS 1f
CWGC GC VSS 2f

.ends huscal_boot
