* huscal comparator

.subckt huscal_comp VDD VSS INP INN CLKC DOUT

* clock buffer
XMB1N CLK_N CLKC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one standard-cell input
XMB1P CLK_N CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edges
XMB2N CLK_I CLK_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u $ fanout of four
XMB2P CLK_I CLK_N VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ balanced edges

* integrating preamplifier
XMT TAIL CLK_I VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ long: sets 2 ns of integration
XMIP PRE_P INP TAIL VSS sg13_lv_nmos w=40u l=0.8u ng=8 as=11.6p ad=11.6p ps=84.64u pd=84.64u $ 32 um2 for offset, weak inversion
XMIN PRE_N INN TAIL VSS sg13_lv_nmos w=40u l=0.8u ng=8 as=11.6p ad=11.6p ps=84.64u pd=84.64u $ matches XMIP
XMRP PRE_P CLK_I VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ resets within 1 ns
XMRN PRE_N CLK_I VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ matches XMRP

* StrongARM latch with PMOS inputs
XMLT LATCH_TOP CLK_N VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u $ switch, no current limit
XMLP LATCH_P PRE_P LATCH_TOP VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u $ 4 um2 for offset
XMLN LATCH_N PRE_N LATCH_TOP VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u $ matches XMLP
XMXP DECIDE_P DECIDE_N LATCH_P VDD sg13_lv_pmos w=4u l=0.2u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ above minimum length for offset
XMXN DECIDE_N DECIDE_P LATCH_N VDD sg13_lv_pmos w=4u l=0.2u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ matches XMXP
XMXPN DECIDE_P DECIDE_N VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ above minimum length for offset
XMXNN DECIDE_N DECIDE_P VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches XMXPN
XMZP DECIDE_P CLK_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ small: resets within 10 ns
XMZN DECIDE_N CLK_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ matches XMZP
XMZLP LATCH_P CLK_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ clears the latch memory
XMZLN LATCH_N CLK_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ matches XMZLP

* latch output inverters
XMIAN SET_N DECIDE_P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ light load on the latch
XMIAP SET_N DECIDE_P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ balanced edges
XMIBN RESET_N DECIDE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ matches XMIAN
XMIBP RESET_N DECIDE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ matches XMIAP

* NAND SR latch
XMS1N Q SET_N STACK_S VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two in series
XMS2N STACK_S Q_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two in series
XMS1P Q SET_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum gate
XMS2P Q Q_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ minimum gate
XMR1N Q_N RESET_N STACK_R VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ matches XMS1N
XMR2N STACK_R Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ matches XMS2N
XMR1P Q_N RESET_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ matches XMS1P
XMR2P Q_N Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ matches XMS2P

* output driver
XMON DOUT Q_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives a register input
XMOP DOUT Q_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ balanced edges

* wire estimates
CWPP PRE_P VSS 5f
CWPN PRE_N VSS 5f
CWT TAIL VSS 3f
CWLT LATCH_TOP VSS 3f
CWLP LATCH_P VSS 2f
CWLN LATCH_N VSS 2f
CWDP DECIDE_P VSS 2f
CWDN DECIDE_N VSS 2f
CWCN CLK_N VSS 5f
CWCI CLK_I VSS 5f

.ends
