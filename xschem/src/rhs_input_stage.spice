* rhs_input_stage: telescopic first stage with bias block
*.in  IBIAS PDI PDIB INP INN VCTRL VCM
*.out O1P O1N VBCM VICM VBN VBNA
.subckt rhs_input_stage VDD VSS IBIAS PDI PDIB INP INN O1P O1N VCTRL VBCM VICM VBN VBNA VCM
* reference diode and power-down
XMBLOCK IBIAS PDIB nbias VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; blocks IBIAS in power-down
XMREFC nbias VICM refdrain VSS sg13_lv_nmos w=6u l=0.5u ng=2 m=1 ; pair density, copies tail VDS
XMREF refdrain nbias VSS VSS sg13_lv_nmos w=15u l=1u ng=6 m=1 ; 10 uA reference, unit 7.5u/1u for low VDSAT
XMOFFN nbias PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; mirrors off
XMOFFP pbias PDIB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; PMOS mirrors off
* PMOS mirror gate
XMPREF prefdrain pbias VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 ; 5 uA reference, PMOS unit
XMPREFC pbias pcascode prefdrain VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ; cascode density, copies load VSD
XMNPREFC pbias VICM prefsink VSS sg13_lv_nmos w=3u l=0.5u ng=1 m=1 ; pair density, copies tail VDS
XMNPREF prefsink nbias VSS VSS sg13_lv_nmos w=7.5u l=1u ng=3 m=1 ; 5 uA sink
* PMOS cascode bias
XMPCAS pcascode pcascode VDD VDD sg13_lv_pmos w=0.55u l=1.75u ng=1 m=1 ; weak diode, VSG = cascode + load VDS
XMNPCAS pcascode nbias VSS VSS sg13_lv_nmos w=3.75u l=1u ng=1 m=1 ; 2.5 uA sink
XMOFFPC pcascode PDIB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; off rail
* NMOS cascode bias
XMPNCAS ncascode pbias VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1 ; 2.5 uA source
XMNCAS VSS replica ncascode ncascode sg13_lv_pmos w=1.1u l=1u ng=1 m=1 ; follower, pair VDS tracks the tail
XMOFFNC ncascode PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; off rail
* input CM replica
XMPICM VICM pbias VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 ; 5 uA source
* The replica's drain sits one resistor drop under VICM and gives the breaker gate.
* Nothing else loads VICM, so the start-up leak still lifts it out of the zero state.
XRBREAK VICM breakgate VSS rppd w=0.5u l=37u b=0 m=1 ; 28 kohm, 140 mV at 5 uA
XMRPAIR breakgate VICM replica VSS sg13_lv_nmos w=3u l=0.5u ng=1 m=1 ; input pair replica, 1/6
XMRTAIL replica VICM replicafoot VSS sg13_lv_nmos w=0.7u l=2u ng=1 m=1 ; replica tail, sets tail VDS
* VICM is parked at VCM in power-down, where the replica would draw about 5 uA from the
* VCM pin, so its foot is opened. Wide, so it drops well under 1 mV.
XMRFOOT replicafoot PDIB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 ; cuts the replica in power-down
* VICM waits at VCM in power-down, so the VICM-gated reference cascodes conduct as soon
* as PD falls and the bias settles well inside the wake preset.
XMPARKICMN VICM PDI VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; park at VCM
XMPARKICMP VICM PDIB VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; park at VCM
* The reference cascodes take their gate from VICM, which needs the reference, so the
* block also rests at zero current. A weak always-on source lifts VICM out of that state.
XMSTART VICM PDI VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1 ; start-up leak, well under 1 uA
* CMFB reference replica
* Under the wake preset VBCM charges the CMFB control nodes and sense capacitors, about
* 0.6 pF, and at 2.5 uA it was still 50 mV short at release at the cold corner.
XMPBCM VBCM pbias VDD VDD sg13_lv_pmos w=16u l=1u ng=4 m=1 ; 10 uA source, slews the preset load
XMRCM VBCM VBCM cmreplica VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; CM pair replica, 1:1
XMRCMTAIL cmreplica VBCM VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1 ; replica tail, sets CM tail VDS
XMOFFBCM VBCM PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; off rail
* main stage NMOS bias
XMPBN VBN pbias VDD VDD sg13_lv_pmos w=32u l=1u ng=8 m=1 ; 20 uA source, settles faster under the preset
XMBN VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1 ; 1/4.25 of main NMOS
* The preset ties both X nodes, and through their battery caps both first-stage outputs,
* onto VBN, so VBN gets a bypass capacitor to stay put while they move.
XCBN VBN VSS cap_cmim w=25.8u l=25.8u m=1 ; 1 pF bypass
XMOFFBN VBN PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; off rail
* aux stage load bias
XMPBNA VBNA pbias VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 ; 5 uA source
XMBNA VBNA VBNA VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 ; 1/5 of aux load
XMOFFBNA VBNA PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; off rail
* telescopic core
XMTAIL tail nbias VSS VSS sg13_lv_nmos w=90u l=1u ng=36 m=1 ; 60 uA tail, long for low CM gain
XMINN pairp INN tail VSS sg13_lv_nmos w=18u l=0.5u ng=6 m=1 ; input pair, gm for 60 MHz hold loop
XMINP pairn INP tail VSS sg13_lv_nmos w=18u l=0.5u ng=6 m=1 ; input pair
* The breaker pair takes the tail current whenever both inputs fall far below VICM,
* so the first-stage outputs are pulled down and the latched state has no hold.
XMBREAKP pairp breakgate tail VSS sg13_lv_nmos w=9u l=0.5u ng=3 m=1 ; half the pair, light on the cascode source
XMBREAKN pairn breakgate tail VSS sg13_lv_nmos w=9u l=0.5u ng=3 m=1 ; half the pair, light on the cascode source
XMNCP O1P ncascode pairp VSS sg13_lv_nmos w=16u l=0.5u ng=4 m=1 ; NMOS cascode, kept small for the loop poles
XMNCN O1N ncascode pairn VSS sg13_lv_nmos w=16u l=0.5u ng=4 m=1 ; NMOS cascode, kept small for the loop poles
XMPCP O1P pcascode loadp VDD sg13_lv_pmos w=12u l=0.5u ng=3 m=1 ; PMOS cascode, kept small for the loop poles
XMPCN O1N pcascode loadn VDD sg13_lv_pmos w=12u l=0.5u ng=3 m=1 ; PMOS cascode, kept small for the loop poles
XMLP loadp pbias VDD VDD sg13_lv_pmos w=23.4u l=1u ng=6 m=1 ; fixed load, 2.5 % light, so the CM pair balances at VICM
XMLN loadn pbias VDD VDD sg13_lv_pmos w=23.4u l=1u ng=6 m=1 ; fixed load, 2.5 % light, so the CM pair balances at VICM
XMLCP loadp cmload VDD VDD sg13_lv_pmos w=12u l=1u ng=3 m=1 ; CM controlled load, 15 uA, small for the CM pole
XMLCN loadn cmload VDD VDD sg13_lv_pmos w=12u l=1u ng=3 m=1 ; CM controlled load, 15 uA, small for the CM pole
XMOFFOP O1P PDIB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; main PMOS gate off
XMOFFON O1N PDIB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; main PMOS gate off
* CM control pair
XMCMTAIL cmtail nbias VSS VSS sg13_lv_nmos w=30u l=1u ng=12 m=1 ; 20 uA CM tail
XMCMC cmload VCTRL cmtail VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; VCTRL side
XMCMR cmdump VBCM cmtail VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; reference side
XMCMLOAD cmloaddrain cmload VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 ; drives CM loads 1:1.5
XMCMLOADC cmload pcascode cmloaddrain VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; copies load VSD
XMCMDUMP cmdumpdrain cmdump VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=1 ; matching load
XMCMDUMPC cmdump pcascode cmdumpdrain VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; matching cascode
XMOFFCM cmload PDIB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; CM loads off
.ends
