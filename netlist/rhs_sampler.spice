* rhs_sampler: op-amp, switch array and clock generator
* RP is the op-amp's inverting input and faces INP, so OUTP - OUTN = INP - INN
.subckt rhs_sampler VDD VSS INP INN OUTP OUTN VCM IBIAS CLK PD PARK TCON ATBP ATBN
xclock VDD VSS CLK PD PARK TCON PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PHHE PHHEB PRE PREB
+ PDI PDIB TM TMB rhs_clockgen
xamp VDD VSS IBIAS PDI PDIB RN RP O1P O1N MIA MIB XIA XIB OUTP OUTN AUXP AUXN VCM VICM
+ PHH PHHB PHHE PHHEB PHS PHSB PRE PREB rhs_opamp
xswitch VDD VSS INP INN OUTP OUTN AUXP AUXN O1P O1N MIA MIB XIA XIB RP RN VCM VICM ATBP ATBN
+ PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PHHE PHHEB PRE PREB TM TMB rhs_switches
.ends rhs_sampler
