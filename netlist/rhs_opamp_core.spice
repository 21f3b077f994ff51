* rhs_opamp_core: input, main and auxiliary stages, the drawn op-amp core
.subckt rhs_opamp_core VDD VSS IBIAS PDI PDIB VIP VIN O1P O1N MIA MIB XIA XIB OUTP OUTN AUXP AUXN
+ VCM VICM VBCM VCTRL PRE PREB
xinput VDD VSS IBIAS PDI PDIB VIP VIN O1P O1N VCTRL VBCM VICM VBN VBNA VCM rhs_input_stage
xmain VDD VSS MIA MIB OUTP OUTN VBN PRE PREB rhs_main_stage
xaux VDD VSS XIA XIB AUXP AUXN VBNA PRE PREB PDIB rhs_aux_stage
.ends rhs_opamp_core
