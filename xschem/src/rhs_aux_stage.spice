* rhs_aux_stage: class-A auxiliary second stage, two halves
*.in  IA IB VBNA PRE PREB PDIB
*.out OA OB
.subckt rhs_aux_stage VDD VSS IA IB OA OB VBNA PRE PREB PDIB

* Under the preset the inputs sit on a replica of the quiescent PMOS gate, so the
* stage idles and the park switches on its outputs carry nothing. In power-down the
* replica node is pulled to VDD, which turns both PMOS off whatever S2 left behind.
* quiescent PMOS gate replica, on only under the preset
XMNQ quietdrain VBNA VSS VSS sg13_lv_nmos w=5u l=1u ng=2 m=1 ; 1/2 of aux load, slews IA and Cc from VDD
XMQON gatequiet PRE quietdrain VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; on the drain side, so the copy stays exact
XMPQ gatequiet gatequiet VDD VDD sg13_lv_pmos w=6u l=0.5u ng=3 m=1 ; 1/2 of aux PMOS
XMPDQ gatequiet PDIB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; off level in power-down
XMIDLENA IA PRE gatequiet VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; idles half A in preset
XMIDLEPA IA PREB gatequiet VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; idle, PMOS half
XMIDLENB IB PRE gatequiet VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; idles half B in preset
XMIDLEPB IB PREB gatequiet VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; idle, PMOS half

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
