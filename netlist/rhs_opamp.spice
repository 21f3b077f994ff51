* rhs_opamp: input stage, main and auxiliary stages, common-mode feedback
.subckt rhs_opamp VDD VSS IBIAS PDI PDIB VIP VIN O1P O1N MIA MIB XIA XIB OUTP OUTN AUXP AUXN
+ VCM VICM PHH PHHB PHHE PHHEB PHS PHSB PRE PREB
xinput VDD VSS IBIAS PDI PDIB VIP VIN O1P O1N VCTRL VBCM VICM VBN VBNA VCM rhs_input_stage
xmain VDD VSS MIA MIB OUTP OUTN VBN PRE PREB rhs_main_stage
xaux VDD VSS XIA XIB AUXP AUXN VBNA PRE PREB PDIB rhs_aux_stage
xcmfb VDD VSS OUTP OUTN AUXP AUXN VCM VICM VBCM VCTRL PHH PHHB PHHE PHHEB PHS PHSB PRE PREB
+ rhs_cmfb
.ends rhs_opamp
