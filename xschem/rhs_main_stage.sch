v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rhs_main_stage: typed out by tools/spice2sch.py from xschem/src/rhs_main_stage.spice; edit the source} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p0 lab=VDD}
C {iopin.sym} 140 -120 0 0 {name=p1 lab=VSS}
C {ipin.sym} 280 -120 0 0 {name=p2 lab=IA}
C {ipin.sym} 420 -120 0 0 {name=p3 lab=IB}
C {opin.sym} 560 -120 0 0 {name=p4 lab=OA}
C {opin.sym} 700 -120 0 0 {name=p5 lab=OB}
C {ipin.sym} 840 -120 0 0 {name=p6 lab=VBN}
C {ipin.sym} 980 -120 0 0 {name=p7 lab=PRE}
C {ipin.sym} 1120 -120 0 0 {name=p8 lab=PREB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNQ model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=8.5u l=0.5u}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=quietdrain}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {1/2 of main NMOS, brings the stage near idle within the preset at cold} -60 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=MQON model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=8u l=0.13u}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 400 60 0 0 {name=l6 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 440 90 0 1 {name=l7 sig_type=std_logic lab=quietdrain}
C {lab_pin.sym} 440 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {on the drain side, so the copy stays exact} 360 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 60 0 0 {name=MPQ model=sg13_lv_pmos spiceprefix=X ng=10 m=1 w=20u l=0.5u}
C {lab_pin.sym} 860 90 0 1 {name=l9 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 820 60 0 0 {name=l10 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {1/2 of main PMOS} 780 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 0 {name=MPA model=sg13_lv_pmos spiceprefix=X ng=20 m=1 w=40u l=0.5u}
C {lab_pin.sym} 1280 90 0 1 {name=l13 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1240 60 0 0 {name=l14 sig_type=std_logic lab=IA}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {100 uA at VSG near 0.53 V} 1200 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 0 {name=MNA model=sg13_lv_nmos spiceprefix=X ng=17 m=1 w=17u l=0.5u}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1660 60 0 0 {name=l18 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1700 90 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {4.25x the VBN diode, drain sits higher} 1620 110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2100 60 0 0 {name=CBATA model=cap_cmim spiceprefix=X m=1 w=18u l=18.5u}
C {lab_pin.sym} 2100 30 0 1 {name=l21 sig_type=std_logic lab=XA}
C {lab_pin.sym} 2100 90 0 1 {name=l22 sig_type=std_logic lab=batterya}
T {battery 0.5 pF, bottom plate switched} 2040 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 60 0 0 {name=MCONNA model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 2540 30 0 1 {name=l23 sig_type=std_logic lab=batterya}
C {lab_pin.sym} 2500 60 0 0 {name=l24 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2540 90 0 1 {name=l25 sig_type=std_logic lab=IA}
C {lab_pin.sym} 2540 60 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {battery onto IA outside preset} 2460 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 60 0 0 {name=MCONPA model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 2960 90 0 1 {name=l27 sig_type=std_logic lab=batterya}
C {lab_pin.sym} 2920 60 0 0 {name=l28 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2960 30 0 1 {name=l29 sig_type=std_logic lab=IA}
C {lab_pin.sym} 2960 60 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {battery onto IA, PMOS half} 2880 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MQUIETNA model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 20 290 0 1 {name=l31 sig_type=std_logic lab=batterya}
C {lab_pin.sym} -20 320 0 0 {name=l32 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 350 0 1 {name=l33 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 20 320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {battery onto replica in preset} -60 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=MQUIETPA model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 440 350 0 1 {name=l35 sig_type=std_logic lab=batterya}
C {lab_pin.sym} 400 320 0 0 {name=l36 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 440 290 0 1 {name=l37 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 440 320 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {replica, PMOS half} 360 370 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 840 320 0 0 {name=RBIASA model=rhigh spiceprefix=X m=1 b=8 w=0.5u l=200u body=VSS}
C {lab_pin.sym} 840 290 0 1 {name=l39 sig_type=std_logic lab=XA}
C {lab_pin.sym} 840 350 0 1 {name=l40 sig_type=std_logic lab=VBN}
T {5.8 Mohm (l counts per segment, nine segments), 2.9 us with Cbat} 780 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MPRENA model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1280 290 0 1 {name=l41 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1240 320 0 0 {name=l42 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1280 350 0 1 {name=l43 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {preset X to VBN} 1200 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MIDLENA model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1700 290 0 1 {name=l45 sig_type=std_logic lab=IA}
C {lab_pin.sym} 1660 320 0 0 {name=l46 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1700 350 0 1 {name=l47 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 1700 320 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {idles the stage in preset} 1620 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=MIDLEPA model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 2120 350 0 1 {name=l49 sig_type=std_logic lab=IA}
C {lab_pin.sym} 2080 320 0 0 {name=l50 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2120 290 0 1 {name=l51 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 2120 320 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {idle, PMOS half} 2040 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 320 0 0 {name=MPREPA model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2540 350 0 1 {name=l53 sig_type=std_logic lab=XA}
C {lab_pin.sym} 2500 320 0 0 {name=l54 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2540 290 0 1 {name=l55 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2540 320 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {preset, PMOS half} 2460 370 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2940 320 0 0 {name=RZA model=rppd spiceprefix=X m=1 b=0 w=1u l=6u body=VSS}
C {lab_pin.sym} 2940 290 0 1 {name=l57 sig_type=std_logic lab=IA}
C {lab_pin.sym} 2940 350 0 1 {name=l58 sig_type=std_logic lab=millera}
T {1.6 kohm, zero near the output pole} 2880 370 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 580 0 0 {name=CCA model=cap_cmim spiceprefix=X m=1 w=28.3u l=28.3u}
C {lab_pin.sym} 0 550 0 1 {name=l59 sig_type=std_logic lab=millera}
C {lab_pin.sym} 0 610 0 1 {name=l60 sig_type=std_logic lab=OA}
T {Miller 1.2 pF for margin at cold, bottom plate on OA} -60 630 0 0 0.18 0.18 {}
C {capa.sym} 420 580 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 420 550 0 1 {name=l61 sig_type=std_logic lab=IA}
C {lab_pin.sym} 420 610 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {wire load estimate, Cbat bottom plate} 360 630 0 0 0.18 0.18 {}
C {capa.sym} 840 580 0 0 {name=C2 m=1 value=24f}
C {lab_pin.sym} 840 550 0 1 {name=l63 sig_type=std_logic lab=OA}
C {lab_pin.sym} 840 610 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {wire load estimate, Cc bottom plate} 780 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 580 0 0 {name=MPB model=sg13_lv_pmos spiceprefix=X ng=20 m=1 w=40u l=0.5u}
C {lab_pin.sym} 1280 610 0 1 {name=l65 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1240 580 0 0 {name=l66 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 550 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 580 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {100 uA at VSG near 0.53 V} 1200 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 580 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X ng=17 m=1 w=17u l=0.5u}
C {lab_pin.sym} 1700 550 0 1 {name=l69 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1660 580 0 0 {name=l70 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1700 610 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 580 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {4.25x the VBN diode, drain sits higher} 1620 630 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2100 580 0 0 {name=CBATB model=cap_cmim spiceprefix=X m=1 w=18u l=18.5u}
C {lab_pin.sym} 2100 550 0 1 {name=l73 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2100 610 0 1 {name=l74 sig_type=std_logic lab=batteryb}
T {battery 0.5 pF, bottom plate switched} 2040 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 580 0 0 {name=MCONNB model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 2540 550 0 1 {name=l75 sig_type=std_logic lab=batteryb}
C {lab_pin.sym} 2500 580 0 0 {name=l76 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2540 610 0 1 {name=l77 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2540 580 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {battery onto IB outside preset} 2460 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 580 0 0 {name=MCONPB model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 2960 610 0 1 {name=l79 sig_type=std_logic lab=batteryb}
C {lab_pin.sym} 2920 580 0 0 {name=l80 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2960 550 0 1 {name=l81 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2960 580 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {battery onto IB, PMOS half} 2880 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MQUIETNB model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 20 810 0 1 {name=l83 sig_type=std_logic lab=batteryb}
C {lab_pin.sym} -20 840 0 0 {name=l84 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 870 0 1 {name=l85 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 20 840 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {battery onto replica in preset} -60 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 840 0 0 {name=MQUIETPB model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 440 870 0 1 {name=l87 sig_type=std_logic lab=batteryb}
C {lab_pin.sym} 400 840 0 0 {name=l88 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 440 810 0 1 {name=l89 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 440 840 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {replica, PMOS half} 360 890 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 840 840 0 0 {name=RBIASB model=rhigh spiceprefix=X m=1 b=8 w=0.5u l=200u body=VSS}
C {lab_pin.sym} 840 810 0 1 {name=l91 sig_type=std_logic lab=XB}
C {lab_pin.sym} 840 870 0 1 {name=l92 sig_type=std_logic lab=VBN}
T {5.8 Mohm (l counts per segment, nine segments), 2.9 us with Cbat} 780 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 840 0 0 {name=MPRENB model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1280 810 0 1 {name=l93 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1240 840 0 0 {name=l94 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1280 870 0 1 {name=l95 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 840 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {preset X to VBN} 1200 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 840 0 0 {name=MIDLENB model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1700 810 0 1 {name=l97 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1660 840 0 0 {name=l98 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1700 870 0 1 {name=l99 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 1700 840 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {idles the stage in preset} 1620 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 840 0 0 {name=MIDLEPB model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 2120 870 0 1 {name=l101 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2080 840 0 0 {name=l102 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2120 810 0 1 {name=l103 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 2120 840 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {idle, PMOS half} 2040 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 840 0 0 {name=MPREPB model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2540 870 0 1 {name=l105 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2500 840 0 0 {name=l106 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2540 810 0 1 {name=l107 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2540 840 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {preset, PMOS half} 2460 890 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2940 840 0 0 {name=RZB model=rppd spiceprefix=X m=1 b=0 w=1u l=6u body=VSS}
C {lab_pin.sym} 2940 810 0 1 {name=l109 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2940 870 0 1 {name=l110 sig_type=std_logic lab=millerb}
T {1.6 kohm, zero near the output pole} 2880 890 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CCB model=cap_cmim spiceprefix=X m=1 w=28.3u l=28.3u}
C {lab_pin.sym} 0 1070 0 1 {name=l111 sig_type=std_logic lab=millerb}
C {lab_pin.sym} 0 1130 0 1 {name=l112 sig_type=std_logic lab=OB}
T {Miller 1.2 pF for margin at cold, bottom plate on OB} -60 1150 0 0 0.18 0.18 {}
C {capa.sym} 420 1100 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 420 1070 0 1 {name=l113 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 1130 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {wire load estimate, Cbat bottom plate} 360 1150 0 0 0.18 0.18 {}
C {capa.sym} 840 1100 0 0 {name=C4 m=1 value=24f}
C {lab_pin.sym} 840 1070 0 1 {name=l115 sig_type=std_logic lab=OB}
C {lab_pin.sym} 840 1130 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {wire load estimate, Cc bottom plate} 780 1150 0 0 0.18 0.18 {}
