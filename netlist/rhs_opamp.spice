* rhs_opamp: op-amp core with its common-mode feedback
.subckt rhs_opamp VDD VSS IBIAS PDI PDIB VIP VIN O1P O1N MIA MIB XIA XIB OUTP OUTN AUXP AUXN
+ VCM VICM PHH PHHB PHHE PHHEB PHS PHSB PRE PREB
xcore VDD VSS IBIAS PDI PDIB VIP VIN O1P O1N MIA MIB XIA XIB OUTP OUTN AUXP AUXN
+ VCM VICM VBCM VCTRL PRE PREB rhs_opamp_core
xcmfb VDD VSS OUTP OUTN AUXP AUXN VCM VICM VBCM VCTRL PHH PHHB PHHE PHHEB PHS PHSB PRE PREB
+ rhs_cmfb
.ends rhs_opamp
