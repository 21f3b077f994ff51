* rhs_aux_stage: class-A auxiliary second stage, two halves
*.in  IA IB VBNA
*.out OA OB
.subckt rhs_aux_stage VDD VSS IA IB OA OB VBNA
* half A
XMPA OA IA VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6 m=1 ; 30 uA, main PMOS density
XMNA OA VBNA VSS VSS sg13_lv_nmos w=10u l=1u ng=5 m=1 ; 5x the VBNA diode, drain sits higher
XRZA IA millera VSS rppd w=0.5u l=14u b=0 m=1 ; 7.3 kohm, zero under the C load pole
XCCA millera OA cap_cmim w=31.6u l=31.6u m=1 ; Miller 1.5 pF, sets sampling loop
C1 OA VSS 30f ; wire load estimate, Cc bottom plate
* half B
XMPB OB IB VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6 m=1 ; 30 uA, main PMOS density
XMNB OB VBNA VSS VSS sg13_lv_nmos w=10u l=1u ng=5 m=1 ; 5x the VBNA diode, drain sits higher
XRZB IB millerb VSS rppd w=0.5u l=14u b=0 m=1 ; 7.3 kohm, zero under the C load pole
XCCB millerb OB cap_cmim w=31.6u l=31.6u m=1 ; Miller 1.5 pF, sets sampling loop
C2 OB VSS 30f ; wire load estimate, Cc bottom plate
.ends
