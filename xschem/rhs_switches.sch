v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rhs_switches: typed out by tools/spice2sch.py from xschem/src/rhs_switches.spice; edit the source} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p0 lab=VDD}
C {iopin.sym} 140 -120 0 0 {name=p1 lab=VSS}
C {ipin.sym} 280 -120 0 0 {name=p2 lab=INP}
C {ipin.sym} 420 -120 0 0 {name=p3 lab=INN}
C {iopin.sym} 560 -120 0 0 {name=p4 lab=OUTP}
C {iopin.sym} 700 -120 0 0 {name=p5 lab=OUTN}
C {iopin.sym} 840 -120 0 0 {name=p6 lab=AUXP}
C {iopin.sym} 980 -120 0 0 {name=p7 lab=AUXN}
C {iopin.sym} 1120 -120 0 0 {name=p8 lab=O1P}
C {iopin.sym} 1260 -120 0 0 {name=p9 lab=O1N}
C {iopin.sym} 1400 -120 0 0 {name=p10 lab=MIA}
C {iopin.sym} 1540 -120 0 0 {name=p11 lab=MIB}
C {iopin.sym} 1680 -120 0 0 {name=p12 lab=XIA}
C {iopin.sym} 1820 -120 0 0 {name=p13 lab=XIB}
C {iopin.sym} 1960 -120 0 0 {name=p14 lab=RP}
C {iopin.sym} 2100 -120 0 0 {name=p15 lab=RN}
C {ipin.sym} 2240 -120 0 0 {name=p16 lab=VCM}
C {ipin.sym} 2380 -120 0 0 {name=p17 lab=VICM}
C {iopin.sym} 2520 -120 0 0 {name=p18 lab=ATBP}
C {iopin.sym} 2660 -120 0 0 {name=p19 lab=ATBN}
C {ipin.sym} 2800 -120 0 0 {name=p20 lab=PHS}
C {ipin.sym} 2940 -120 0 0 {name=p21 lab=PHSB}
C {ipin.sym} 3080 -120 0 0 {name=p22 lab=PHP}
C {ipin.sym} 3220 -120 0 0 {name=p23 lab=PHPB}
C {ipin.sym} 3360 -120 0 0 {name=p24 lab=PHSE}
C {ipin.sym} 3500 -120 0 0 {name=p25 lab=PHSEB}
C {ipin.sym} 3640 -120 0 0 {name=p26 lab=PHH}
C {ipin.sym} 3780 -120 0 0 {name=p27 lab=PHHB}
C {ipin.sym} 3920 -120 0 0 {name=p28 lab=PHHE}
C {ipin.sym} 4060 -120 0 0 {name=p29 lab=PHHEB}
C {ipin.sym} 4200 -120 0 0 {name=p30 lab=PRE}
C {ipin.sym} 4340 -120 0 0 {name=p31 lab=PREB}
C {ipin.sym} 4480 -120 0 0 {name=p32 lab=TM}
C {ipin.sym} 4620 -120 0 0 {name=p33 lab=TMB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=S1P model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=16u l=0.13u}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {RON near 50 ohm, flat} -60 110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 60 0 0 {name=BOOTP model=cap_cmim spiceprefix=X m=1 w=18u l=18u}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 420 90 0 1 {name=l6 sig_type=std_logic lab=BOTTOMP}
T {490 fF, ten times the gate load} 360 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 60 0 0 {name=CHARGEP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 860 90 0 1 {name=l7 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 820 60 0 0 {name=l8 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 60 0 1 {name=l10 sig_type=std_logic lab=TOPP}
T {recharges boot cap in hold, well on TOPP} 780 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 60 0 0 {name=GROUNDP model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 1280 30 0 1 {name=l11 sig_type=std_logic lab=BOTTOMP}
C {lab_pin.sym} 1240 60 0 0 {name=l12 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 1280 90 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 60 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {bottom plate to VSS in hold} 1200 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 0 {name=FOLLOWP model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 1700 30 0 1 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1660 60 0 0 {name=l16 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 1700 90 0 1 {name=l17 sig_type=std_logic lab=BOTTOMP}
C {lab_pin.sym} 1700 60 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {bottom plate to input, fast at the boost} 1620 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=PASSP model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 2120 90 0 1 {name=l19 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 2080 60 0 0 {name=l20 sig_type=std_logic lab=CONTROLP}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 2120 60 0 1 {name=l22 sig_type=std_logic lab=TOPP}
T {boot cap onto gate, well on TOPP} 2040 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 60 0 0 {name=OFFP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2540 90 0 1 {name=l23 sig_type=std_logic lab=CONTROLP}
C {lab_pin.sym} 2500 60 0 0 {name=l24 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 2540 30 0 1 {name=l25 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 2540 60 0 1 {name=l26 sig_type=std_logic lab=TOPP}
T {holds pass device off in hold} 2460 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 60 0 0 {name=KICKP model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2960 30 0 1 {name=l27 sig_type=std_logic lab=CONTROLP}
C {lab_pin.sym} 2920 60 0 0 {name=l28 sig_type=std_logic lab=PHS}
C {lab_pin.sym} 2960 90 0 1 {name=l29 sig_type=std_logic lab=BOTTOMP}
C {lab_pin.sym} 2960 60 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {starts the boost} 2880 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=TRACKP model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 20 290 0 1 {name=l31 sig_type=std_logic lab=CONTROLP}
C {lab_pin.sym} -20 320 0 0 {name=l32 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 20 350 0 1 {name=l33 sig_type=std_logic lab=BOTTOMP}
C {lab_pin.sym} 20 320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {keeps pass VSG at VDD} -60 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=CASCP model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=8u l=0.13u}
C {lab_pin.sym} 440 290 0 1 {name=l35 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 400 320 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 350 0 1 {name=l37 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 440 320 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {wide, so MIDP leads the gate down} 360 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=LIFTP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 860 350 0 1 {name=l39 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 820 320 0 0 {name=l40 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 860 290 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 320 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {MIDP at VDD in sample} 780 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=DISCP model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 1280 290 0 1 {name=l43 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 1240 320 0 0 {name=l44 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 1280 350 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 320 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {gate off well inside the gap} 1200 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=S1N model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=16u l=0.13u}
C {lab_pin.sym} 1700 290 0 1 {name=l47 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1660 320 0 0 {name=l48 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 1700 350 0 1 {name=l49 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1700 320 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {RON near 50 ohm, flat} 1620 370 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2100 320 0 0 {name=BOOTN model=cap_cmim spiceprefix=X m=1 w=18u l=18u}
C {lab_pin.sym} 2100 290 0 1 {name=l51 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 2100 350 0 1 {name=l52 sig_type=std_logic lab=BOTTOMN}
T {490 fF, ten times the gate load} 2040 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 320 0 0 {name=CHARGEN model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 2540 350 0 1 {name=l53 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 2500 320 0 0 {name=l54 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 2540 290 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 320 0 1 {name=l56 sig_type=std_logic lab=TOPN}
T {recharges boot cap in hold, well on TOPN} 2460 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 320 0 0 {name=GROUNDN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 2960 290 0 1 {name=l57 sig_type=std_logic lab=BOTTOMN}
C {lab_pin.sym} 2920 320 0 0 {name=l58 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 2960 350 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 320 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {bottom plate to VSS in hold} 2880 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=FOLLOWN model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 20 550 0 1 {name=l61 sig_type=std_logic lab=INN}
C {lab_pin.sym} -20 580 0 0 {name=l62 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 20 610 0 1 {name=l63 sig_type=std_logic lab=BOTTOMN}
C {lab_pin.sym} 20 580 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {bottom plate to input, fast at the boost} -60 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 580 0 0 {name=PASSN model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 440 610 0 1 {name=l65 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 400 580 0 0 {name=l66 sig_type=std_logic lab=CONTROLN}
C {lab_pin.sym} 440 550 0 1 {name=l67 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 440 580 0 1 {name=l68 sig_type=std_logic lab=TOPN}
T {boot cap onto gate, well on TOPN} 360 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 580 0 0 {name=OFFN model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 860 610 0 1 {name=l69 sig_type=std_logic lab=CONTROLN}
C {lab_pin.sym} 820 580 0 0 {name=l70 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 860 550 0 1 {name=l71 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 860 580 0 1 {name=l72 sig_type=std_logic lab=TOPN}
T {holds pass device off in hold} 780 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 580 0 0 {name=KICKN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1280 550 0 1 {name=l73 sig_type=std_logic lab=CONTROLN}
C {lab_pin.sym} 1240 580 0 0 {name=l74 sig_type=std_logic lab=PHS}
C {lab_pin.sym} 1280 610 0 1 {name=l75 sig_type=std_logic lab=BOTTOMN}
C {lab_pin.sym} 1280 580 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {starts the boost} 1200 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 580 0 0 {name=TRACKN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1700 550 0 1 {name=l77 sig_type=std_logic lab=CONTROLN}
C {lab_pin.sym} 1660 580 0 0 {name=l78 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 1700 610 0 1 {name=l79 sig_type=std_logic lab=BOTTOMN}
C {lab_pin.sym} 1700 580 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {keeps pass VSG at VDD} 1620 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 580 0 0 {name=CASCN model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=8u l=0.13u}
C {lab_pin.sym} 2120 550 0 1 {name=l81 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 2080 580 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 610 0 1 {name=l83 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 2120 580 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {wide, so MIDN leads the gate down} 2040 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 580 0 0 {name=LIFTN model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2540 610 0 1 {name=l85 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 2500 580 0 0 {name=l86 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 2540 550 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 580 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {MIDN at VDD in sample} 2460 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 580 0 0 {name=DISCN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 2960 550 0 1 {name=l89 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 2920 580 0 0 {name=l90 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 2960 610 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 580 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {gate off well inside the gap} 2880 630 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 840 0 0 {name=CP model=cap_cmim spiceprefix=X m=1 w=27.7u l=27.7u}
C {lab_pin.sym} 0 810 0 1 {name=l93 sig_type=std_logic lab=RP}
C {lab_pin.sym} 0 870 0 1 {name=l94 sig_type=std_logic lab=LP}
T {1.15 pF} -60 890 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 840 0 0 {name=CN model=cap_cmim spiceprefix=X m=1 w=27.7u l=27.7u}
C {lab_pin.sym} 420 810 0 1 {name=l95 sig_type=std_logic lab=RN}
C {lab_pin.sym} 420 870 0 1 {name=l96 sig_type=std_logic lab=LN}
T {1.15 pF} 360 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=S6 model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=12u l=0.13u}
C {lab_pin.sym} 860 810 0 1 {name=l97 sig_type=std_logic lab=RP}
C {lab_pin.sym} 820 840 0 0 {name=l98 sig_type=std_logic lab=PHP}
C {lab_pin.sym} 860 870 0 1 {name=l99 sig_type=std_logic lab=RN}
C {lab_pin.sym} 860 840 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {1 ns charge transfer in phi_p} 780 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 840 0 0 {name=S2NA model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1280 810 0 1 {name=l101 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1240 840 0 0 {name=l102 sig_type=std_logic lab=PHSE}
C {lab_pin.sym} 1280 870 0 1 {name=l103 sig_type=std_logic lab=XIA}
C {lab_pin.sym} 1280 840 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {high-impedance load} 1200 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 840 0 0 {name=S2PA model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 1700 870 0 1 {name=l105 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1660 840 0 0 {name=l106 sig_type=std_logic lab=PHSEB}
C {lab_pin.sym} 1700 810 0 1 {name=l107 sig_type=std_logic lab=XIA}
C {lab_pin.sym} 1700 840 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {pairs the NMOS at 0.6 V} 1620 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 840 0 0 {name=S2DNA model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2120 810 0 1 {name=l109 sig_type=std_logic lab=XIA}
C {lab_pin.sym} 2080 840 0 0 {name=l110 sig_type=std_logic lab=PHSEB}
C {lab_pin.sym} 2120 870 0 1 {name=l111 sig_type=std_logic lab=XIA}
C {lab_pin.sym} 2120 840 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {half-size dummy} 2040 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 840 0 0 {name=S2DPA model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2540 870 0 1 {name=l113 sig_type=std_logic lab=XIA}
C {lab_pin.sym} 2500 840 0 0 {name=l114 sig_type=std_logic lab=PHSE}
C {lab_pin.sym} 2540 810 0 1 {name=l115 sig_type=std_logic lab=XIA}
C {lab_pin.sym} 2540 840 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {half-size dummy} 2460 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 840 0 0 {name=S2NB model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2960 810 0 1 {name=l117 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 2920 840 0 0 {name=l118 sig_type=std_logic lab=PHSE}
C {lab_pin.sym} 2960 870 0 1 {name=l119 sig_type=std_logic lab=XIB}
C {lab_pin.sym} 2960 840 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {high-impedance load} 2880 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=S2PB model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 20 1130 0 1 {name=l121 sig_type=std_logic lab=O1P}
C {lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=PHSEB}
C {lab_pin.sym} 20 1070 0 1 {name=l123 sig_type=std_logic lab=XIB}
C {lab_pin.sym} 20 1100 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {pairs the NMOS at 0.6 V} -60 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=S2DNB model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 440 1070 0 1 {name=l125 sig_type=std_logic lab=XIB}
C {lab_pin.sym} 400 1100 0 0 {name=l126 sig_type=std_logic lab=PHSEB}
C {lab_pin.sym} 440 1130 0 1 {name=l127 sig_type=std_logic lab=XIB}
C {lab_pin.sym} 440 1100 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {half-size dummy} 360 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=S2DPB model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 860 1130 0 1 {name=l129 sig_type=std_logic lab=XIB}
C {lab_pin.sym} 820 1100 0 0 {name=l130 sig_type=std_logic lab=PHSE}
C {lab_pin.sym} 860 1070 0 1 {name=l131 sig_type=std_logic lab=XIB}
C {lab_pin.sym} 860 1100 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {half-size dummy} 780 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=S3NP model=sg13_lv_nmos spiceprefix=X ng=8 m=1 w=28u l=0.13u}
C {lab_pin.sym} 1280 1070 0 1 {name=l133 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} 1240 1100 0 0 {name=l134 sig_type=std_logic lab=PHSE}
C {lab_pin.sym} 1280 1130 0 1 {name=l135 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1280 1100 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {sampling-loop pole with C above 100 MHz at cold} 1200 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1100 0 0 {name=S3PP model=sg13_lv_pmos spiceprefix=X ng=8 m=1 w=28u l=0.13u}
C {lab_pin.sym} 1700 1130 0 1 {name=l137 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} 1660 1100 0 0 {name=l138 sig_type=std_logic lab=PHSEB}
C {lab_pin.sym} 1700 1070 0 1 {name=l139 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1700 1100 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {carries S3 at cold, where the NMOS is near threshold} 1620 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=S3DNP model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=14u l=0.13u}
C {lab_pin.sym} 2120 1070 0 1 {name=l141 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2080 1100 0 0 {name=l142 sig_type=std_logic lab=PHSEB}
C {lab_pin.sym} 2120 1130 0 1 {name=l143 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2120 1100 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {half-size dummy} 2040 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1100 0 0 {name=S3DPP model=sg13_lv_pmos spiceprefix=X ng=4 m=1 w=14u l=0.13u}
C {lab_pin.sym} 2540 1130 0 1 {name=l145 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2500 1100 0 0 {name=l146 sig_type=std_logic lab=PHSE}
C {lab_pin.sym} 2540 1070 0 1 {name=l147 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2540 1100 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {half-size dummy} 2460 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1100 0 0 {name=S3NN model=sg13_lv_nmos spiceprefix=X ng=8 m=1 w=28u l=0.13u}
C {lab_pin.sym} 2960 1070 0 1 {name=l149 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} 2920 1100 0 0 {name=l150 sig_type=std_logic lab=PHSE}
C {lab_pin.sym} 2960 1130 0 1 {name=l151 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2960 1100 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {sampling-loop pole with C above 100 MHz at cold} 2880 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=S3PN model=sg13_lv_pmos spiceprefix=X ng=8 m=1 w=28u l=0.13u}
C {lab_pin.sym} 20 1390 0 1 {name=l153 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} -20 1360 0 0 {name=l154 sig_type=std_logic lab=PHSEB}
C {lab_pin.sym} 20 1330 0 1 {name=l155 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 1360 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {carries S3 at cold, where the NMOS is near threshold} -60 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1360 0 0 {name=S3DNN model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=14u l=0.13u}
C {lab_pin.sym} 440 1330 0 1 {name=l157 sig_type=std_logic lab=RN}
C {lab_pin.sym} 400 1360 0 0 {name=l158 sig_type=std_logic lab=PHSEB}
C {lab_pin.sym} 440 1390 0 1 {name=l159 sig_type=std_logic lab=RN}
C {lab_pin.sym} 440 1360 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {half-size dummy} 360 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1360 0 0 {name=S3DPN model=sg13_lv_pmos spiceprefix=X ng=4 m=1 w=14u l=0.13u}
C {lab_pin.sym} 860 1390 0 1 {name=l161 sig_type=std_logic lab=RN}
C {lab_pin.sym} 820 1360 0 0 {name=l162 sig_type=std_logic lab=PHSE}
C {lab_pin.sym} 860 1330 0 1 {name=l163 sig_type=std_logic lab=RN}
C {lab_pin.sym} 860 1360 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {half-size dummy} 780 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1360 0 0 {name=S4P model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 1280 1330 0 1 {name=l165 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1240 1360 0 0 {name=l166 sig_type=std_logic lab=GATE4P}
C {lab_pin.sym} 1280 1390 0 1 {name=l167 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1280 1360 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {little charge, pm_hold at cold still rises} 1200 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1360 0 0 {name=BOOT4P model=cap_cmim spiceprefix=X m=1 w=10u l=10u}
C {lab_pin.sym} 1680 1330 0 1 {name=l169 sig_type=std_logic lab=TOP4P}
C {lab_pin.sym} 1680 1390 0 1 {name=l170 sig_type=std_logic lab=BOTTOM4P}
T {150 fF, gate at 85 % of VDD above the plate} 1620 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1360 0 0 {name=CHARGE4P model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2120 1390 0 1 {name=l171 sig_type=std_logic lab=TOP4P}
C {lab_pin.sym} 2080 1360 0 0 {name=l172 sig_type=std_logic lab=GATE4P}
C {lab_pin.sym} 2120 1330 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1360 0 1 {name=l174 sig_type=std_logic lab=TOP4P}
T {recharges boot cap in sample, well on TOP4P} 2040 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1360 0 0 {name=GROUND4P model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2540 1330 0 1 {name=l175 sig_type=std_logic lab=BOTTOM4P}
C {lab_pin.sym} 2500 1360 0 0 {name=l176 sig_type=std_logic lab=PHHB}
C {lab_pin.sym} 2540 1390 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 1360 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {bottom plate to VSS in sample} 2460 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1360 0 0 {name=FOLLOW4P model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2960 1330 0 1 {name=l179 sig_type=std_logic lab=LP}
C {lab_pin.sym} 2920 1360 0 0 {name=l180 sig_type=std_logic lab=GATE4P}
C {lab_pin.sym} 2960 1390 0 1 {name=l181 sig_type=std_logic lab=BOTTOM4P}
C {lab_pin.sym} 2960 1360 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {bottom plate to the plate side} 2880 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=PASS4P model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 20 1650 0 1 {name=l183 sig_type=std_logic lab=GATE4P}
C {lab_pin.sym} -20 1620 0 0 {name=l184 sig_type=std_logic lab=CONTROL4P}
C {lab_pin.sym} 20 1590 0 1 {name=l185 sig_type=std_logic lab=TOP4P}
C {lab_pin.sym} 20 1620 0 1 {name=l186 sig_type=std_logic lab=TOP4P}
T {narrow, so the top plate lags the falling gate, well on TOP4P} -60 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1620 0 0 {name=OFF4P model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 440 1650 0 1 {name=l187 sig_type=std_logic lab=CONTROL4P}
C {lab_pin.sym} 400 1620 0 0 {name=l188 sig_type=std_logic lab=GATE4P}
C {lab_pin.sym} 440 1590 0 1 {name=l189 sig_type=std_logic lab=TOP4P}
C {lab_pin.sym} 440 1620 0 1 {name=l190 sig_type=std_logic lab=TOP4P}
T {holds pass device off in sample and cuts it off as the gate falls} 360 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1620 0 0 {name=KICK4P model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 860 1590 0 1 {name=l191 sig_type=std_logic lab=CONTROL4P}
C {lab_pin.sym} 820 1620 0 0 {name=l192 sig_type=std_logic lab=PHH}
C {lab_pin.sym} 860 1650 0 1 {name=l193 sig_type=std_logic lab=BOTTOM4P}
C {lab_pin.sym} 860 1620 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {starts the boost} 780 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1620 0 0 {name=TRACK4P model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1280 1590 0 1 {name=l195 sig_type=std_logic lab=CONTROL4P}
C {lab_pin.sym} 1240 1620 0 0 {name=l196 sig_type=std_logic lab=GATE4P}
C {lab_pin.sym} 1280 1650 0 1 {name=l197 sig_type=std_logic lab=BOTTOM4P}
C {lab_pin.sym} 1280 1620 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {keeps pass VSG at VDD} 1200 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1620 0 0 {name=CASC4P model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 1700 1590 0 1 {name=l199 sig_type=std_logic lab=GATE4P}
C {lab_pin.sym} 1660 1620 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1650 0 1 {name=l201 sig_type=std_logic lab=MID4P}
C {lab_pin.sym} 1700 1620 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {wide, so MID4P leads the gate down} 1620 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1620 0 0 {name=LIFT4P model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2120 1650 0 1 {name=l203 sig_type=std_logic lab=MID4P}
C {lab_pin.sym} 2080 1620 0 0 {name=l204 sig_type=std_logic lab=PHHB}
C {lab_pin.sym} 2120 1590 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1620 0 1 {name=l206 sig_type=std_logic lab=VDD}
T {MID4P at VDD in hold} 2040 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1620 0 0 {name=DISC4P model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2540 1590 0 1 {name=l207 sig_type=std_logic lab=MID4P}
C {lab_pin.sym} 2500 1620 0 0 {name=l208 sig_type=std_logic lab=PHHB}
C {lab_pin.sym} 2540 1650 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 1620 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {fast gate fall, so the boot charge stays off the output} 2460 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1620 0 0 {name=S4N model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 2960 1590 0 1 {name=l211 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2920 1620 0 0 {name=l212 sig_type=std_logic lab=GATE4N}
C {lab_pin.sym} 2960 1650 0 1 {name=l213 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2960 1620 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {little charge, pm_hold at cold still rises} 2880 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1880 0 0 {name=BOOT4N model=cap_cmim spiceprefix=X m=1 w=10u l=10u}
C {lab_pin.sym} 0 1850 0 1 {name=l215 sig_type=std_logic lab=TOP4N}
C {lab_pin.sym} 0 1910 0 1 {name=l216 sig_type=std_logic lab=BOTTOM4N}
T {150 fF, gate at 85 % of VDD above the plate} -60 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1880 0 0 {name=CHARGE4N model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 440 1910 0 1 {name=l217 sig_type=std_logic lab=TOP4N}
C {lab_pin.sym} 400 1880 0 0 {name=l218 sig_type=std_logic lab=GATE4N}
C {lab_pin.sym} 440 1850 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1880 0 1 {name=l220 sig_type=std_logic lab=TOP4N}
T {recharges boot cap in sample, well on TOP4N} 360 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1880 0 0 {name=GROUND4N model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 860 1850 0 1 {name=l221 sig_type=std_logic lab=BOTTOM4N}
C {lab_pin.sym} 820 1880 0 0 {name=l222 sig_type=std_logic lab=PHHB}
C {lab_pin.sym} 860 1910 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1880 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {bottom plate to VSS in sample} 780 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1880 0 0 {name=FOLLOW4N model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1280 1850 0 1 {name=l225 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1240 1880 0 0 {name=l226 sig_type=std_logic lab=GATE4N}
C {lab_pin.sym} 1280 1910 0 1 {name=l227 sig_type=std_logic lab=BOTTOM4N}
C {lab_pin.sym} 1280 1880 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {bottom plate to the plate side} 1200 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1880 0 0 {name=PASS4N model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1700 1910 0 1 {name=l229 sig_type=std_logic lab=GATE4N}
C {lab_pin.sym} 1660 1880 0 0 {name=l230 sig_type=std_logic lab=CONTROL4N}
C {lab_pin.sym} 1700 1850 0 1 {name=l231 sig_type=std_logic lab=TOP4N}
C {lab_pin.sym} 1700 1880 0 1 {name=l232 sig_type=std_logic lab=TOP4N}
T {narrow, so the top plate lags the falling gate, well on TOP4N} 1620 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1880 0 0 {name=OFF4N model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2120 1910 0 1 {name=l233 sig_type=std_logic lab=CONTROL4N}
C {lab_pin.sym} 2080 1880 0 0 {name=l234 sig_type=std_logic lab=GATE4N}
C {lab_pin.sym} 2120 1850 0 1 {name=l235 sig_type=std_logic lab=TOP4N}
C {lab_pin.sym} 2120 1880 0 1 {name=l236 sig_type=std_logic lab=TOP4N}
T {holds pass device off in sample and cuts it off as the gate falls} 2040 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1880 0 0 {name=KICK4N model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2540 1850 0 1 {name=l237 sig_type=std_logic lab=CONTROL4N}
C {lab_pin.sym} 2500 1880 0 0 {name=l238 sig_type=std_logic lab=PHH}
C {lab_pin.sym} 2540 1910 0 1 {name=l239 sig_type=std_logic lab=BOTTOM4N}
C {lab_pin.sym} 2540 1880 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {starts the boost} 2460 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1880 0 0 {name=TRACK4N model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2960 1850 0 1 {name=l241 sig_type=std_logic lab=CONTROL4N}
C {lab_pin.sym} 2920 1880 0 0 {name=l242 sig_type=std_logic lab=GATE4N}
C {lab_pin.sym} 2960 1910 0 1 {name=l243 sig_type=std_logic lab=BOTTOM4N}
C {lab_pin.sym} 2960 1880 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {keeps pass VSG at VDD} 2880 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=CASC4N model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 20 2110 0 1 {name=l245 sig_type=std_logic lab=GATE4N}
C {lab_pin.sym} -20 2140 0 0 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2170 0 1 {name=l247 sig_type=std_logic lab=MID4N}
C {lab_pin.sym} 20 2140 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {wide, so MID4N leads the gate down} -60 2190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2140 0 0 {name=LIFT4N model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 440 2170 0 1 {name=l249 sig_type=std_logic lab=MID4N}
C {lab_pin.sym} 400 2140 0 0 {name=l250 sig_type=std_logic lab=PHHB}
C {lab_pin.sym} 440 2110 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 2140 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {MID4N at VDD in hold} 360 2190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2140 0 0 {name=DISC4N model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 860 2110 0 1 {name=l253 sig_type=std_logic lab=MID4N}
C {lab_pin.sym} 820 2140 0 0 {name=l254 sig_type=std_logic lab=PHHB}
C {lab_pin.sym} 860 2170 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 2140 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {fast gate fall, so the boot charge stays off the output} 780 2190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2140 0 0 {name=S5NA model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 1280 2110 0 1 {name=l257 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1240 2140 0 0 {name=l258 sig_type=std_logic lab=PHHE}
C {lab_pin.sym} 1280 2170 0 1 {name=l259 sig_type=std_logic lab=MIA}
C {lab_pin.sym} 1280 2140 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {in series with the main Miller loop, about 7 kohm at cold} 1200 2190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2140 0 0 {name=S5PA model=sg13_lv_pmos spiceprefix=X ng=4 m=1 w=8u l=0.13u}
C {lab_pin.sym} 1700 2170 0 1 {name=l261 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1660 2140 0 0 {name=l262 sig_type=std_logic lab=PHHEB}
C {lab_pin.sym} 1700 2110 0 1 {name=l263 sig_type=std_logic lab=MIA}
C {lab_pin.sym} 1700 2140 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {pairs the NMOS at 0.6 V} 1620 2190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2140 0 0 {name=S5DNA model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 2120 2110 0 1 {name=l265 sig_type=std_logic lab=MIA}
C {lab_pin.sym} 2080 2140 0 0 {name=l266 sig_type=std_logic lab=PHHEB}
C {lab_pin.sym} 2120 2170 0 1 {name=l267 sig_type=std_logic lab=MIA}
C {lab_pin.sym} 2120 2140 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {half-size dummy} 2040 2190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2140 0 0 {name=S5DPA model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 2540 2170 0 1 {name=l269 sig_type=std_logic lab=MIA}
C {lab_pin.sym} 2500 2140 0 0 {name=l270 sig_type=std_logic lab=PHHE}
C {lab_pin.sym} 2540 2110 0 1 {name=l271 sig_type=std_logic lab=MIA}
C {lab_pin.sym} 2540 2140 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {half-size dummy} 2460 2190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2140 0 0 {name=S5NB model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 2960 2110 0 1 {name=l273 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 2920 2140 0 0 {name=l274 sig_type=std_logic lab=PHHE}
C {lab_pin.sym} 2960 2170 0 1 {name=l275 sig_type=std_logic lab=MIB}
C {lab_pin.sym} 2960 2140 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {in series with the main Miller loop, about 7 kohm at cold} 2880 2190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=S5PB model=sg13_lv_pmos spiceprefix=X ng=4 m=1 w=8u l=0.13u}
C {lab_pin.sym} 20 2430 0 1 {name=l277 sig_type=std_logic lab=O1P}
C {lab_pin.sym} -20 2400 0 0 {name=l278 sig_type=std_logic lab=PHHEB}
C {lab_pin.sym} 20 2370 0 1 {name=l279 sig_type=std_logic lab=MIB}
C {lab_pin.sym} 20 2400 0 1 {name=l280 sig_type=std_logic lab=VDD}
T {pairs the NMOS at 0.6 V} -60 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2400 0 0 {name=S5DNB model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 440 2370 0 1 {name=l281 sig_type=std_logic lab=MIB}
C {lab_pin.sym} 400 2400 0 0 {name=l282 sig_type=std_logic lab=PHHEB}
C {lab_pin.sym} 440 2430 0 1 {name=l283 sig_type=std_logic lab=MIB}
C {lab_pin.sym} 440 2400 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {half-size dummy} 360 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2400 0 0 {name=S5DPB model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 860 2430 0 1 {name=l285 sig_type=std_logic lab=MIB}
C {lab_pin.sym} 820 2400 0 0 {name=l286 sig_type=std_logic lab=PHHE}
C {lab_pin.sym} 860 2370 0 1 {name=l287 sig_type=std_logic lab=MIB}
C {lab_pin.sym} 860 2400 0 1 {name=l288 sig_type=std_logic lab=VDD}
T {half-size dummy} 780 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2400 0 0 {name=TESTNP model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 1280 2370 0 1 {name=l289 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} 1240 2400 0 0 {name=l290 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1280 2430 0 1 {name=l291 sig_type=std_logic lab=ATBP}
C {lab_pin.sym} 1280 2400 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {5 pF bus, tau under 5 ns} 1200 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2400 0 0 {name=TESTPP model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 1700 2430 0 1 {name=l293 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} 1660 2400 0 0 {name=l294 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 1700 2370 0 1 {name=l295 sig_type=std_logic lab=ATBP}
C {lab_pin.sym} 1700 2400 0 1 {name=l296 sig_type=std_logic lab=VDD}
T {5 pF bus, tau under 5 ns} 1620 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=TESTNN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 2120 2370 0 1 {name=l297 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} 2080 2400 0 0 {name=l298 sig_type=std_logic lab=TM}
C {lab_pin.sym} 2120 2430 0 1 {name=l299 sig_type=std_logic lab=ATBN}
C {lab_pin.sym} 2120 2400 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {5 pF bus, tau under 5 ns} 2040 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2400 0 0 {name=TESTPN model=sg13_lv_pmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 2540 2430 0 1 {name=l301 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} 2500 2400 0 0 {name=l302 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 2540 2370 0 1 {name=l303 sig_type=std_logic lab=ATBN}
C {lab_pin.sym} 2540 2400 0 1 {name=l304 sig_type=std_logic lab=VDD}
T {5 pF bus, tau under 5 ns} 2460 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2400 0 0 {name=PARKNOP model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=10u l=0.13u}
C {lab_pin.sym} 2960 2370 0 1 {name=l305 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2920 2400 0 0 {name=l306 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2960 2430 0 1 {name=l307 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2960 2400 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {about 200 ohm, wins against the main stage} 2880 2450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2660 0 0 {name=PARKPOP model=sg13_lv_pmos spiceprefix=X ng=8 m=1 w=20u l=0.13u}
C {lab_pin.sym} 20 2690 0 1 {name=l309 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 2660 0 0 {name=l310 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 20 2630 0 1 {name=l311 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 2660 0 1 {name=l312 sig_type=std_logic lab=VDD}
T {about 200 ohm, wins against the main stage} -60 2710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2660 0 0 {name=PARKNON model=sg13_lv_nmos spiceprefix=X ng=4 m=1 w=10u l=0.13u}
C {lab_pin.sym} 440 2630 0 1 {name=l313 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 2660 0 0 {name=l314 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 440 2690 0 1 {name=l315 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 440 2660 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {about 200 ohm, wins against the main stage} 360 2710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2660 0 0 {name=PARKPON model=sg13_lv_pmos spiceprefix=X ng=8 m=1 w=20u l=0.13u}
C {lab_pin.sym} 860 2690 0 1 {name=l317 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 2660 0 0 {name=l318 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 860 2630 0 1 {name=l319 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 860 2660 0 1 {name=l320 sig_type=std_logic lab=VDD}
T {about 200 ohm, wins against the main stage} 780 2710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2660 0 0 {name=PARKNAP model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 1280 2630 0 1 {name=l321 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} 1240 2660 0 0 {name=l322 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1280 2690 0 1 {name=l323 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1280 2660 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {holds against 30 uA} 1200 2710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2660 0 0 {name=PARKPAP model=sg13_lv_pmos spiceprefix=X ng=4 m=1 w=8u l=0.13u}
C {lab_pin.sym} 1700 2690 0 1 {name=l325 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} 1660 2660 0 0 {name=l326 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1700 2630 0 1 {name=l327 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1700 2660 0 1 {name=l328 sig_type=std_logic lab=VDD}
T {holds against 30 uA} 1620 2710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2660 0 0 {name=PARKNAN model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=4u l=0.13u}
C {lab_pin.sym} 2120 2630 0 1 {name=l329 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} 2080 2660 0 0 {name=l330 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2120 2690 0 1 {name=l331 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 2660 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {holds against 30 uA} 2040 2710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2660 0 0 {name=PARKPAN model=sg13_lv_pmos spiceprefix=X ng=4 m=1 w=8u l=0.13u}
C {lab_pin.sym} 2540 2690 0 1 {name=l333 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} 2500 2660 0 0 {name=l334 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2540 2630 0 1 {name=l335 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2540 2660 0 1 {name=l336 sig_type=std_logic lab=VDD}
T {holds against 30 uA} 2460 2710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2660 0 0 {name=PARKNRP model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2960 2630 0 1 {name=l337 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2920 2660 0 0 {name=l338 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2960 2690 0 1 {name=l339 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2960 2660 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {gate and plate only} 2880 2710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2920 0 0 {name=PARKPRP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 20 2950 0 1 {name=l341 sig_type=std_logic lab=RP}
C {lab_pin.sym} -20 2920 0 0 {name=l342 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 20 2890 0 1 {name=l343 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 2920 0 1 {name=l344 sig_type=std_logic lab=VDD}
T {gate and plate only} -60 2970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2920 0 0 {name=PARKNRN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 440 2890 0 1 {name=l345 sig_type=std_logic lab=RN}
C {lab_pin.sym} 400 2920 0 0 {name=l346 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 440 2950 0 1 {name=l347 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 440 2920 0 1 {name=l348 sig_type=std_logic lab=VSS}
T {gate and plate only} 360 2970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2920 0 0 {name=PARKPRN model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 860 2950 0 1 {name=l349 sig_type=std_logic lab=RN}
C {lab_pin.sym} 820 2920 0 0 {name=l350 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 860 2890 0 1 {name=l351 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 860 2920 0 1 {name=l352 sig_type=std_logic lab=VDD}
T {gate and plate only} 780 2970 0 0 0.18 0.18 {}
C {capa.sym} 1260 2920 0 0 {name=C1 m=1 value=25f}
C {lab_pin.sym} 1260 2890 0 1 {name=l353 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1260 2950 0 1 {name=l354 sig_type=std_logic lab=VSS}
T {wire load estimate, CP bottom plate} 1200 2970 0 0 0.18 0.18 {}
C {capa.sym} 1680 2920 0 0 {name=C2 m=1 value=25f}
C {lab_pin.sym} 1680 2890 0 1 {name=l355 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1680 2950 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {wire load estimate, CN bottom plate} 1620 2970 0 0 0.18 0.18 {}
C {capa.sym} 2100 2920 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 2100 2890 0 1 {name=l357 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2100 2950 0 1 {name=l358 sig_type=std_logic lab=VSS}
T {wire load estimate} 2040 2970 0 0 0.18 0.18 {}
C {capa.sym} 2520 2920 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 2520 2890 0 1 {name=l359 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2520 2950 0 1 {name=l360 sig_type=std_logic lab=VSS}
T {wire load estimate} 2460 2970 0 0 0.18 0.18 {}
C {capa.sym} 2940 2920 0 0 {name=C5 m=1 value=12f}
C {lab_pin.sym} 2940 2890 0 1 {name=l361 sig_type=std_logic lab=BOTTOMP}
C {lab_pin.sym} 2940 2950 0 1 {name=l362 sig_type=std_logic lab=VSS}
T {wire load estimate, boot cap bottom plate} 2880 2970 0 0 0.18 0.18 {}
C {capa.sym} 0 3180 0 0 {name=C6 m=1 value=12f}
C {lab_pin.sym} 0 3150 0 1 {name=l363 sig_type=std_logic lab=BOTTOMN}
C {lab_pin.sym} 0 3210 0 1 {name=l364 sig_type=std_logic lab=VSS}
T {wire load estimate, boot cap bottom plate} -60 3230 0 0 0.18 0.18 {}
C {capa.sym} 420 3180 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 420 3150 0 1 {name=l365 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 420 3210 0 1 {name=l366 sig_type=std_logic lab=VSS}
T {wire load estimate} 360 3230 0 0 0.18 0.18 {}
C {capa.sym} 840 3180 0 0 {name=C8 m=1 value=3f}
C {lab_pin.sym} 840 3150 0 1 {name=l367 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 840 3210 0 1 {name=l368 sig_type=std_logic lab=VSS}
T {wire load estimate} 780 3230 0 0 0.18 0.18 {}
C {capa.sym} 1260 3180 0 0 {name=C9 m=1 value=2f}
C {lab_pin.sym} 1260 3150 0 1 {name=l369 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1260 3210 0 1 {name=l370 sig_type=std_logic lab=VSS}
T {wire load estimate} 1200 3230 0 0 0.18 0.18 {}
C {capa.sym} 1680 3180 0 0 {name=C10 m=1 value=2f}
C {lab_pin.sym} 1680 3150 0 1 {name=l371 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1680 3210 0 1 {name=l372 sig_type=std_logic lab=VSS}
T {wire load estimate} 1620 3230 0 0 0.18 0.18 {}
C {capa.sym} 2100 3180 0 0 {name=C11 m=1 value=10f}
C {lab_pin.sym} 2100 3150 0 1 {name=l373 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2100 3210 0 1 {name=l374 sig_type=std_logic lab=VSS}
T {wire load estimate} 2040 3230 0 0 0.18 0.18 {}
C {capa.sym} 2520 3180 0 0 {name=C12 m=1 value=10f}
C {lab_pin.sym} 2520 3150 0 1 {name=l375 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2520 3210 0 1 {name=l376 sig_type=std_logic lab=VSS}
T {wire load estimate} 2460 3230 0 0 0.18 0.18 {}
C {capa.sym} 2940 3180 0 0 {name=C13 m=1 value=5f}
C {lab_pin.sym} 2940 3150 0 1 {name=l377 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} 2940 3210 0 1 {name=l378 sig_type=std_logic lab=VSS}
T {wire load estimate} 2880 3230 0 0 0.18 0.18 {}
C {capa.sym} 0 3440 0 0 {name=C14 m=1 value=5f}
C {lab_pin.sym} 0 3410 0 1 {name=l379 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} 0 3470 0 1 {name=l380 sig_type=std_logic lab=VSS}
T {wire load estimate} -60 3490 0 0 0.18 0.18 {}
C {capa.sym} 420 3440 0 0 {name=C15 m=1 value=4f}
C {lab_pin.sym} 420 3410 0 1 {name=l381 sig_type=std_logic lab=BOTTOM4P}
C {lab_pin.sym} 420 3470 0 1 {name=l382 sig_type=std_logic lab=VSS}
T {wire load estimate, boot cap bottom plate} 360 3490 0 0 0.18 0.18 {}
C {capa.sym} 840 3440 0 0 {name=C16 m=1 value=4f}
C {lab_pin.sym} 840 3410 0 1 {name=l383 sig_type=std_logic lab=BOTTOM4N}
C {lab_pin.sym} 840 3470 0 1 {name=l384 sig_type=std_logic lab=VSS}
T {wire load estimate, boot cap bottom plate} 780 3490 0 0 0.18 0.18 {}
C {capa.sym} 1260 3440 0 0 {name=C17 m=1 value=2f}
C {lab_pin.sym} 1260 3410 0 1 {name=l385 sig_type=std_logic lab=GATE4P}
C {lab_pin.sym} 1260 3470 0 1 {name=l386 sig_type=std_logic lab=VSS}
T {wire load estimate} 1200 3490 0 0 0.18 0.18 {}
C {capa.sym} 1680 3440 0 0 {name=C18 m=1 value=2f}
C {lab_pin.sym} 1680 3410 0 1 {name=l387 sig_type=std_logic lab=GATE4N}
C {lab_pin.sym} 1680 3470 0 1 {name=l388 sig_type=std_logic lab=VSS}
T {wire load estimate} 1620 3490 0 0 0.18 0.18 {}
C {capa.sym} 2100 3440 0 0 {name=C19 m=1 value=1f}
C {lab_pin.sym} 2100 3410 0 1 {name=l389 sig_type=std_logic lab=TOP4P}
C {lab_pin.sym} 2100 3470 0 1 {name=l390 sig_type=std_logic lab=VSS}
T {wire load estimate} 2040 3490 0 0 0.18 0.18 {}
C {capa.sym} 2520 3440 0 0 {name=C20 m=1 value=1f}
C {lab_pin.sym} 2520 3410 0 1 {name=l391 sig_type=std_logic lab=TOP4N}
C {lab_pin.sym} 2520 3470 0 1 {name=l392 sig_type=std_logic lab=VSS}
T {wire load estimate} 2460 3490 0 0 0.18 0.18 {}
C {capa.sym} 2940 3440 0 0 {name=C21 m=1 value=2f}
C {lab_pin.sym} 2940 3410 0 1 {name=l393 sig_type=std_logic lab=MID4P}
C {lab_pin.sym} 2940 3470 0 1 {name=l394 sig_type=std_logic lab=VSS}
T {wire load estimate} 2880 3490 0 0 0.18 0.18 {}
C {capa.sym} 0 3700 0 0 {name=C22 m=1 value=2f}
C {lab_pin.sym} 0 3670 0 1 {name=l395 sig_type=std_logic lab=MID4N}
C {lab_pin.sym} 0 3730 0 1 {name=l396 sig_type=std_logic lab=VSS}
T {wire load estimate} -60 3750 0 0 0.18 0.18 {}
C {capa.sym} 420 3700 0 0 {name=C23 m=1 value=1f}
C {lab_pin.sym} 420 3670 0 1 {name=l397 sig_type=std_logic lab=CONTROL4P}
C {lab_pin.sym} 420 3730 0 1 {name=l398 sig_type=std_logic lab=VSS}
T {wire load estimate} 360 3750 0 0 0.18 0.18 {}
C {capa.sym} 840 3700 0 0 {name=C24 m=1 value=1f}
C {lab_pin.sym} 840 3670 0 1 {name=l399 sig_type=std_logic lab=CONTROL4N}
C {lab_pin.sym} 840 3730 0 1 {name=l400 sig_type=std_logic lab=VSS}
T {wire load estimate} 780 3750 0 0 0.18 0.18 {}
