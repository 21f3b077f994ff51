v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rhs_input_stage: typed out by tools/spice2sch.py from xschem/src/rhs_input_stage.spice; edit the source} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p0 lab=VDD}
C {iopin.sym} 140 -120 0 0 {name=p1 lab=VSS}
C {ipin.sym} 280 -120 0 0 {name=p2 lab=IBIAS}
C {ipin.sym} 420 -120 0 0 {name=p3 lab=PDI}
C {ipin.sym} 560 -120 0 0 {name=p4 lab=PDIB}
C {ipin.sym} 700 -120 0 0 {name=p5 lab=INP}
C {ipin.sym} 840 -120 0 0 {name=p6 lab=INN}
C {opin.sym} 980 -120 0 0 {name=p7 lab=O1P}
C {opin.sym} 1120 -120 0 0 {name=p8 lab=O1N}
C {ipin.sym} 1260 -120 0 0 {name=p9 lab=VCTRL}
C {opin.sym} 1400 -120 0 0 {name=p10 lab=VBCM}
C {opin.sym} 1540 -120 0 0 {name=p11 lab=VICM}
C {opin.sym} 1680 -120 0 0 {name=p12 lab=VBN}
C {opin.sym} 1820 -120 0 0 {name=p13 lab=VBNA}
C {ipin.sym} 1960 -120 0 0 {name=p14 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MBLOCK model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.5u}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {blocks IBIAS in power-down} -60 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=MREFC model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=6u l=0.5u}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 400 60 0 0 {name=l6 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 440 90 0 1 {name=l7 sig_type=std_logic lab=refdrain}
C {lab_pin.sym} 440 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {pair density, copies tail VDS} 360 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 60 0 0 {name=MREF model=sg13_lv_nmos spiceprefix=X ng=6 m=1 w=15u l=1u}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=refdrain}
C {lab_pin.sym} 820 60 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 90 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {10 uA reference, unit 7.5u/1u for low VDSAT} 780 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 60 0 0 {name=MOFFN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1240 60 0 0 {name=l14 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 1280 90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {mirrors off} 1200 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 60 0 0 {name=MOFFP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1700 90 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1660 60 0 0 {name=l18 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 60 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS mirrors off} 1620 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=MPREF model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=8u l=1u}
C {lab_pin.sym} 2120 90 0 1 {name=l21 sig_type=std_logic lab=prefdrain}
C {lab_pin.sym} 2080 60 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 60 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {5 uA reference, PMOS unit} 2040 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 60 0 0 {name=MPREFC model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.5u}
C {lab_pin.sym} 2540 90 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2500 60 0 0 {name=l26 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 2540 30 0 1 {name=l27 sig_type=std_logic lab=prefdrain}
C {lab_pin.sym} 2540 60 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {cascode density, copies load VSD} 2460 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 60 0 0 {name=MNPREFC model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=3u l=0.5u}
C {lab_pin.sym} 2960 30 0 1 {name=l29 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2920 60 0 0 {name=l30 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 2960 90 0 1 {name=l31 sig_type=std_logic lab=prefsink}
C {lab_pin.sym} 2960 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {pair density, copies tail VDS} 2880 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNPREF model=sg13_lv_nmos spiceprefix=X ng=3 m=1 w=7.5u l=1u}
C {lab_pin.sym} 20 290 0 1 {name=l33 sig_type=std_logic lab=prefsink}
C {lab_pin.sym} -20 320 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 350 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {5 uA sink} -60 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=MPCAS model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.55u l=1.75u}
C {lab_pin.sym} 440 350 0 1 {name=l37 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 400 320 0 0 {name=l38 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 440 290 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 320 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {weak diode, VSG = cascode + load VDS} 360 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=MNPCAS model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=3.75u l=1u}
C {lab_pin.sym} 860 290 0 1 {name=l41 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 820 320 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 350 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {2.5 uA sink} 780 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 320 0 0 {name=MOFFPC model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1280 350 0 1 {name=l45 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 1240 320 0 0 {name=l46 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 1280 290 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 320 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {off rail} 1200 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 320 0 0 {name=MPNCAS model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 1700 350 0 1 {name=l49 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 1660 320 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1700 290 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 320 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {2.5 uA source} 1620 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=MNCAS model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1.1u l=1u}
C {lab_pin.sym} 2120 350 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 320 0 0 {name=l54 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2120 290 0 1 {name=l55 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 2120 320 0 1 {name=l56 sig_type=std_logic lab=ncascode}
T {follower, pair VDS tracks the tail} 2040 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=MOFFNC model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2540 290 0 1 {name=l57 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 2500 320 0 0 {name=l58 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 2540 350 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 320 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {off rail} 2460 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 320 0 0 {name=MPICM model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=8u l=1u}
C {lab_pin.sym} 2960 350 0 1 {name=l61 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 2920 320 0 0 {name=l62 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2960 290 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 320 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {5 uA source} 2880 370 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=RBREAK model=rppd spiceprefix=X m=1 b=0 w=0.5u l=37u body=VSS}
C {lab_pin.sym} 0 550 0 1 {name=l65 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 0 610 0 1 {name=l66 sig_type=std_logic lab=breakgate}
T {28 kohm, 140 mV at 5 uA} -60 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 580 0 0 {name=MRPAIR model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=3u l=0.5u}
C {lab_pin.sym} 440 550 0 1 {name=l67 sig_type=std_logic lab=breakgate}
C {lab_pin.sym} 400 580 0 0 {name=l68 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 440 610 0 1 {name=l69 sig_type=std_logic lab=replica}
C {lab_pin.sym} 440 580 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {input pair replica, 1/6} 360 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 580 0 0 {name=MRTAIL model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.7u l=2u}
C {lab_pin.sym} 860 550 0 1 {name=l71 sig_type=std_logic lab=replica}
C {lab_pin.sym} 820 580 0 0 {name=l72 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 860 610 0 1 {name=l73 sig_type=std_logic lab=replicafoot}
C {lab_pin.sym} 860 580 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {replica tail, sets tail VDS} 780 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 580 0 0 {name=MRFOOT model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.13u}
C {lab_pin.sym} 1280 550 0 1 {name=l75 sig_type=std_logic lab=replicafoot}
C {lab_pin.sym} 1240 580 0 0 {name=l76 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 1280 610 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 580 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {cuts the replica in power-down} 1200 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 580 0 0 {name=MPARKICMN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1700 550 0 1 {name=l79 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 1660 580 0 0 {name=l80 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 1700 610 0 1 {name=l81 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1700 580 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {park at VCM} 1620 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 580 0 0 {name=MPARKICMP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2120 610 0 1 {name=l83 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 2080 580 0 0 {name=l84 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 2120 550 0 1 {name=l85 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 580 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {park at VCM} 2040 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 580 0 0 {name=MSTART model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.15u l=10u}
C {lab_pin.sym} 2540 610 0 1 {name=l87 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 2500 580 0 0 {name=l88 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 2540 550 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 580 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {start-up leak, well under 1 uA} 2460 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 580 0 0 {name=MPBCM model=sg13_lv_pmos spiceprefix=X ng=4 m=1 w=16u l=1u}
C {lab_pin.sym} 2960 610 0 1 {name=l91 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 2920 580 0 0 {name=l92 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2960 550 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 580 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {10 uA source, slews the preset load} 2880 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MRCM model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.5u}
C {lab_pin.sym} 20 810 0 1 {name=l95 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} -20 840 0 0 {name=l96 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 20 870 0 1 {name=l97 sig_type=std_logic lab=cmreplica}
C {lab_pin.sym} 20 840 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {CM pair replica, 1:1} -60 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=MRCMTAIL model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=4u}
C {lab_pin.sym} 440 810 0 1 {name=l99 sig_type=std_logic lab=cmreplica}
C {lab_pin.sym} 400 840 0 0 {name=l100 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 440 870 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 840 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {replica tail, sets CM tail VDS} 360 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=MOFFBCM model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 860 810 0 1 {name=l103 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 820 840 0 0 {name=l104 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 860 870 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 840 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {off rail} 780 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 840 0 0 {name=MPBN model=sg13_lv_pmos spiceprefix=X ng=8 m=1 w=32u l=1u}
C {lab_pin.sym} 1280 870 0 1 {name=l107 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1240 840 0 0 {name=l108 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1280 810 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 840 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {20 uA source, settles faster under the preset} 1200 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 840 0 0 {name=MBN model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=4u l=0.5u}
C {lab_pin.sym} 1700 810 0 1 {name=l111 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1660 840 0 0 {name=l112 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 870 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 840 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {1/4.25 of main NMOS} 1620 890 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2100 840 0 0 {name=CBN model=cap_cmim spiceprefix=X m=1 w=25.8u l=25.8u}
C {lab_pin.sym} 2100 810 0 1 {name=l115 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2100 870 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {1 pF bypass} 2040 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 840 0 0 {name=MOFFBN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2540 810 0 1 {name=l117 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2500 840 0 0 {name=l118 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 2540 870 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 840 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {off rail} 2460 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 840 0 0 {name=MPBNA model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=8u l=1u}
C {lab_pin.sym} 2960 870 0 1 {name=l121 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 2920 840 0 0 {name=l122 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2960 810 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 840 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {5 uA source} 2880 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MBNA model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=1u}
C {lab_pin.sym} 20 1070 0 1 {name=l125 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} -20 1100 0 0 {name=l126 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 20 1130 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {1/5 of aux load} -60 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=MOFFBNA model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 440 1070 0 1 {name=l129 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 400 1100 0 0 {name=l130 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 440 1130 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1100 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {off rail} 360 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=MTAIL model=sg13_lv_nmos spiceprefix=X ng=36 m=1 w=90u l=1u}
C {lab_pin.sym} 860 1070 0 1 {name=l133 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 1100 0 0 {name=l134 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 1130 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1100 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {60 uA tail, long for low CM gain} 780 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=MINN model=sg13_lv_nmos spiceprefix=X ng=6 m=1 w=18u l=0.5u}
C {lab_pin.sym} 1280 1070 0 1 {name=l137 sig_type=std_logic lab=pairp}
C {lab_pin.sym} 1240 1100 0 0 {name=l138 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1280 1130 0 1 {name=l139 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 1100 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {input pair, gm for 60 MHz hold loop} 1200 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1100 0 0 {name=MINP model=sg13_lv_nmos spiceprefix=X ng=6 m=1 w=18u l=0.5u}
C {lab_pin.sym} 1700 1070 0 1 {name=l141 sig_type=std_logic lab=pairn}
C {lab_pin.sym} 1660 1100 0 0 {name=l142 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1700 1130 0 1 {name=l143 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1700 1100 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {input pair} 1620 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=MBREAKP model=sg13_lv_nmos spiceprefix=X ng=3 m=1 w=9u l=0.5u}
C {lab_pin.sym} 2120 1070 0 1 {name=l145 sig_type=std_logic lab=pairp}
C {lab_pin.sym} 2080 1100 0 0 {name=l146 sig_type=std_logic lab=breakgate}
C {lab_pin.sym} 2120 1130 0 1 {name=l147 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 1100 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {half the pair, light on the cascode source} 2040 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1100 0 0 {name=MBREAKN model=sg13_lv_nmos spiceprefix=X ng=3 m=1 w=9u l=0.5u}
C {lab_pin.sym} 2540 1070 0 1 {name=l149 sig_type=std_logic lab=pairn}
C {lab_pin.sym} 2500 1100 0 0 {name=l150 sig_type=std_logic lab=breakgate}
C {lab_pin.sym} 2540 1130 0 1 {name=l151 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2540 1100 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {half the pair, light on the cascode source} 2460 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1100 0 0 {name=MNCP model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=16u l=0.5u}
C {lab_pin.sym} 2960 1070 0 1 {name=l153 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 2920 1100 0 0 {name=l154 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 2960 1130 0 1 {name=l155 sig_type=std_logic lab=pairp}
C {lab_pin.sym} 2960 1100 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {NMOS cascode, kept small for the loop poles} 2880 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=MNCN model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=16u l=0.5u}
C {lab_pin.sym} 20 1330 0 1 {name=l157 sig_type=std_logic lab=O1N}
C {lab_pin.sym} -20 1360 0 0 {name=l158 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 20 1390 0 1 {name=l159 sig_type=std_logic lab=pairn}
C {lab_pin.sym} 20 1360 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {NMOS cascode, kept small for the loop poles} -60 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1360 0 0 {name=MPCP model=sg13_lv_pmos spiceprefix=X ng=3 m=1 w=12u l=0.5u}
C {lab_pin.sym} 440 1390 0 1 {name=l161 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 400 1360 0 0 {name=l162 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 440 1330 0 1 {name=l163 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 440 1360 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {PMOS cascode, kept small for the loop poles} 360 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1360 0 0 {name=MPCN model=sg13_lv_pmos spiceprefix=X ng=3 m=1 w=12u l=0.5u}
C {lab_pin.sym} 860 1390 0 1 {name=l165 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 820 1360 0 0 {name=l166 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 860 1330 0 1 {name=l167 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 860 1360 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {PMOS cascode, kept small for the loop poles} 780 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1360 0 0 {name=MLP model=sg13_lv_pmos spiceprefix=X ng=6 m=1 w=23.4u l=1u}
C {lab_pin.sym} 1280 1390 0 1 {name=l169 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 1240 1360 0 0 {name=l170 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1280 1330 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1360 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {fixed load, 2.5 % light, so the CM pair balances at VICM} 1200 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1360 0 0 {name=MLN model=sg13_lv_pmos spiceprefix=X ng=6 m=1 w=23.4u l=1u}
C {lab_pin.sym} 1700 1390 0 1 {name=l173 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 1660 1360 0 0 {name=l174 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1700 1330 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1360 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {fixed load, 2.5 % light, so the CM pair balances at VICM} 1620 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1360 0 0 {name=MLCP model=sg13_lv_pmos spiceprefix=X ng=3 m=1 w=12u l=1u}
C {lab_pin.sym} 2120 1390 0 1 {name=l177 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 2080 1360 0 0 {name=l178 sig_type=std_logic lab=cmload}
C {lab_pin.sym} 2120 1330 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1360 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {CM controlled load, 15 uA, small for the CM pole} 2040 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1360 0 0 {name=MLCN model=sg13_lv_pmos spiceprefix=X ng=3 m=1 w=12u l=1u}
C {lab_pin.sym} 2540 1390 0 1 {name=l181 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 2500 1360 0 0 {name=l182 sig_type=std_logic lab=cmload}
C {lab_pin.sym} 2540 1330 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 1360 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {CM controlled load, 15 uA, small for the CM pole} 2460 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1360 0 0 {name=MOFFOP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2960 1390 0 1 {name=l185 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 2920 1360 0 0 {name=l186 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 2960 1330 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 1360 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {main PMOS gate off} 2880 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=MOFFON model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 20 1650 0 1 {name=l189 sig_type=std_logic lab=O1N}
C {lab_pin.sym} -20 1620 0 0 {name=l190 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 20 1590 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1620 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {main PMOS gate off} -60 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1620 0 0 {name=MCMTAIL model=sg13_lv_nmos spiceprefix=X ng=12 m=1 w=30u l=1u}
C {lab_pin.sym} 440 1590 0 1 {name=l193 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 400 1620 0 0 {name=l194 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 1650 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1620 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {20 uA CM tail} 360 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1620 0 0 {name=MCMC model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.5u}
C {lab_pin.sym} 860 1590 0 1 {name=l197 sig_type=std_logic lab=cmload}
C {lab_pin.sym} 820 1620 0 0 {name=l198 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 860 1650 0 1 {name=l199 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 860 1620 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {VCTRL side} 780 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1620 0 0 {name=MCMR model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.5u}
C {lab_pin.sym} 1280 1590 0 1 {name=l201 sig_type=std_logic lab=cmdump}
C {lab_pin.sym} 1240 1620 0 0 {name=l202 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 1280 1650 0 1 {name=l203 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 1280 1620 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {reference side} 1200 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1620 0 0 {name=MCMLOAD model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=8u l=1u}
C {lab_pin.sym} 1700 1650 0 1 {name=l205 sig_type=std_logic lab=cmloaddrain}
C {lab_pin.sym} 1660 1620 0 0 {name=l206 sig_type=std_logic lab=cmload}
C {lab_pin.sym} 1700 1590 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1620 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {drives CM loads 1:1.5} 1620 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1620 0 0 {name=MCMLOADC model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=4u l=0.5u}
C {lab_pin.sym} 2120 1650 0 1 {name=l209 sig_type=std_logic lab=cmload}
C {lab_pin.sym} 2080 1620 0 0 {name=l210 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 2120 1590 0 1 {name=l211 sig_type=std_logic lab=cmloaddrain}
C {lab_pin.sym} 2120 1620 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {copies load VSD} 2040 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1620 0 0 {name=MCMDUMP model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=8u l=1u}
C {lab_pin.sym} 2540 1650 0 1 {name=l213 sig_type=std_logic lab=cmdumpdrain}
C {lab_pin.sym} 2500 1620 0 0 {name=l214 sig_type=std_logic lab=cmdump}
C {lab_pin.sym} 2540 1590 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 1620 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {matching load} 2460 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1620 0 0 {name=MCMDUMPC model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=4u l=0.5u}
C {lab_pin.sym} 2960 1650 0 1 {name=l217 sig_type=std_logic lab=cmdump}
C {lab_pin.sym} 2920 1620 0 0 {name=l218 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 2960 1590 0 1 {name=l219 sig_type=std_logic lab=cmdumpdrain}
C {lab_pin.sym} 2960 1620 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {matching cascode} 2880 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1880 0 0 {name=MOFFCM model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 20 1910 0 1 {name=l221 sig_type=std_logic lab=cmload}
C {lab_pin.sym} -20 1880 0 0 {name=l222 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 20 1850 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1880 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {CM loads off} -60 1930 0 0 0.18 0.18 {}
