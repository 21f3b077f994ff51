* rhs_main_stage: free class-AB second stage, two halves
*.in  IA IB VBN PRE PREB
*.out OA OB
.subckt rhs_main_stage VDD VSS IA IB OA OB VBN PRE PREB
* Under the preset both inputs and both battery plates sit on a replica of the
* quiescent PMOS gate, so the stage idles at its own operating point and the output
* park switches carry nothing. Through S5 the replica also holds the first-stage
* outputs, whose CM loop is open while the CMFB control is preset.
* quiescent PMOS gate replica, on only under the preset
XMNQ quietdrain VBN VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=4 m=1 ; 1/2 of main NMOS, brings the stage near idle within the preset at cold
XMQON gatequiet PRE quietdrain VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; on the drain side, so the copy stays exact
XMPQ gatequiet gatequiet VDD VDD sg13_lv_pmos w=20u l=0.5u ng=10 m=1 ; 1/2 of main PMOS
* half A
XMPA OA IA VDD VDD sg13_lv_pmos w=40u l=0.5u ng=20 m=1 ; 100 uA at VSG near 0.53 V
XMNA OA XA VSS VSS sg13_lv_nmos w=17u l=0.5u ng=17 m=1 ; 4.25x the VBN diode, drain sits higher
XCBATA XA batterya cap_cmim w=18u l=18.5u m=1 ; battery 0.5 pF, bottom plate switched
XMCONNA batterya PREB IA VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; battery onto IA outside preset
XMCONPA batterya PRE IA VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; battery onto IA, PMOS half
XMQUIETNA batterya PRE gatequiet VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; battery onto replica in preset
XMQUIETPA batterya PREB gatequiet VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; replica, PMOS half
XRBIASA XA VBN VSS rhigh w=0.5u l=200u b=8 m=1 ; 5.8 Mohm (l counts per segment, nine segments), 2.9 us with Cbat
XMPRENA XA PRE VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; preset X to VBN
XMIDLENA IA PRE gatequiet VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; idles the stage in preset
XMIDLEPA IA PREB gatequiet VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; idle, PMOS half
XMPREPA XA PREB VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; preset, PMOS half
XRZA IA millera VSS rppd w=1u l=6u b=0 m=1 ; 1.6 kohm, zero near the output pole
XCCA millera OA cap_cmim w=28.3u l=28.3u m=1 ; Miller 1.2 pF for margin at cold, bottom plate on OA
C1 IA VSS 10f ; wire load estimate, Cbat bottom plate
C2 OA VSS 24f ; wire load estimate, Cc bottom plate
* half B
XMPB OB IB VDD VDD sg13_lv_pmos w=40u l=0.5u ng=20 m=1 ; 100 uA at VSG near 0.53 V
XMNB OB XB VSS VSS sg13_lv_nmos w=17u l=0.5u ng=17 m=1 ; 4.25x the VBN diode, drain sits higher
XCBATB XB batteryb cap_cmim w=18u l=18.5u m=1 ; battery 0.5 pF, bottom plate switched
XMCONNB batteryb PREB IB VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; battery onto IB outside preset
XMCONPB batteryb PRE IB VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; battery onto IB, PMOS half
XMQUIETNB batteryb PRE gatequiet VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; battery onto replica in preset
XMQUIETPB batteryb PREB gatequiet VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; replica, PMOS half
XRBIASB XB VBN VSS rhigh w=0.5u l=200u b=8 m=1 ; 5.8 Mohm (l counts per segment, nine segments), 2.9 us with Cbat
XMPRENB XB PRE VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; preset X to VBN
XMIDLENB IB PRE gatequiet VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; idles the stage in preset
XMIDLEPB IB PREB gatequiet VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; idle, PMOS half
XMPREPB XB PREB VBN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; preset, PMOS half
XRZB IB millerb VSS rppd w=1u l=6u b=0 m=1 ; 1.6 kohm, zero near the output pole
XCCB millerb OB cap_cmim w=28.3u l=28.3u m=1 ; Miller 1.2 pF for margin at cold, bottom plate on OB
C3 IB VSS 10f ; wire load estimate, Cbat bottom plate
C4 OB VSS 24f ; wire load estimate, Cc bottom plate
.ends
