* two halves of a main stage beside an auxiliary stage, with a piece of metal on no device
.subckt core VDD VSS MIA MIB XIA XIB AUXP AUXN OUTP OUTN
X0 OUTP MIA VDD VDD sg13_lv_pmos w=4u l=0.5u
X1 OUTP xmain_xa VSS VSS sg13_lv_nmos w=2u l=0.5u
X2 xmain_xa xmain_batterya cap_cmim l=18u w=18u
X3 MIA xmain_millera VSS rppd l=6u w=1u
X4 OUTN MIB VDD VDD sg13_lv_pmos w=4u l=0.5u
X5 OUTN xmain_xb VSS VSS sg13_lv_nmos w=2u l=0.5u
X6 xmain_xb xmain_batteryb cap_cmim l=18u w=18u
X7 MIB xmain_millerb VSS rppd l=6u w=1u
X8 AUXP XIA VDD VDD sg13_lv_pmos w=2u l=0.5u
X9 AUXN XIB VDD VDD sg13_lv_pmos w=2u l=0.5u
Rfloat0 net_1_0 0 1e15
C0 MIA XIA 1e-16
C1 XIA MIA 5e-17
C2 xmain_batterya AUXP 1e-16
C3 MIB AUXN 2e-16
C4 xmain_xb XIB 1.2e-16
C5 MIA VSS 2e-14
C6 MIA OUTP 2e-15
C7 MIA MIB 1e-15
C8 net_1_0 xmain_xa 4e-16
C9 XIA AUXP 3e-15
.ends core
