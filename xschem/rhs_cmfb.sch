v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rhs_cmfb: typed out by tools/spice2sch.py from xschem/src/rhs_cmfb.spice; edit the source} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p0 lab=VDD}
C {iopin.sym} 140 -120 0 0 {name=p1 lab=VSS}
C {ipin.sym} 280 -120 0 0 {name=p2 lab=OUTP}
C {ipin.sym} 420 -120 0 0 {name=p3 lab=OUTN}
C {ipin.sym} 560 -120 0 0 {name=p4 lab=AUXP}
C {ipin.sym} 700 -120 0 0 {name=p5 lab=AUXN}
C {ipin.sym} 840 -120 0 0 {name=p6 lab=VCM}
C {ipin.sym} 980 -120 0 0 {name=p7 lab=VICM}
C {ipin.sym} 1120 -120 0 0 {name=p8 lab=VBCM}
C {opin.sym} 1260 -120 0 0 {name=p9 lab=VCTRL}
C {ipin.sym} 1400 -120 0 0 {name=p10 lab=PHH}
C {ipin.sym} 1540 -120 0 0 {name=p11 lab=PHHB}
C {ipin.sym} 1680 -120 0 0 {name=p12 lab=PHHE}
C {ipin.sym} 1820 -120 0 0 {name=p13 lab=PHHEB}
C {ipin.sym} 1960 -120 0 0 {name=p14 lab=PHS}
C {ipin.sym} 2100 -120 0 0 {name=p15 lab=PHSB}
C {ipin.sym} 2240 -120 0 0 {name=p16 lab=PRE}
C {ipin.sym} 2380 -120 0 0 {name=p17 lab=PREB}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=SENSEMP model=cap_cmim spiceprefix=X m=1 w=8.2u l=8.2u}
C {lab_pin.sym} 0 30 0 1 {name=l1 sig_type=std_logic lab=CTLM}
C {lab_pin.sym} 0 90 0 1 {name=l2 sig_type=std_logic lab=OUTP}
T {100 fF, 5 % of the 2 pF load} -60 110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 60 0 0 {name=SENSEMN model=cap_cmim spiceprefix=X m=1 w=8.2u l=8.2u}
C {lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=CTLM}
C {lab_pin.sym} 420 90 0 1 {name=l4 sig_type=std_logic lab=OUTN}
T {100 fF, 5 % of the 2 pF load} 360 110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 60 0 0 {name=REFRESHMP model=cap_cmim spiceprefix=X m=1 w=8.2u l=8.2u}
C {lab_pin.sym} 840 30 0 1 {name=l5 sig_type=std_logic lab=MAINP_CTL}
C {lab_pin.sym} 840 90 0 1 {name=l6 sig_type=std_logic lab=MAINP_OUT}
T {100 fF, as the sense cap} 780 110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 60 0 0 {name=REFRESHMN model=cap_cmim spiceprefix=X m=1 w=8.2u l=8.2u}
C {lab_pin.sym} 1260 30 0 1 {name=l7 sig_type=std_logic lab=MAINN_CTL}
C {lab_pin.sym} 1260 90 0 1 {name=l8 sig_type=std_logic lab=MAINN_OUT}
T {100 fF, as the sense cap} 1200 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 0 {name=MAINOUTPN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1700 30 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1660 60 0 0 {name=l10 sig_type=std_logic lab=PHHE}
C {lab_pin.sym} 1700 90 0 1 {name=l11 sig_type=std_logic lab=MAINP_OUT}
C {lab_pin.sym} 1700 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {small, Cr only} 1620 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=MAINOUTPP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2120 90 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2080 60 0 0 {name=l14 sig_type=std_logic lab=PHHEB}
C {lab_pin.sym} 2120 30 0 1 {name=l15 sig_type=std_logic lab=MAINP_OUT}
C {lab_pin.sym} 2120 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {small, Cr only} 2040 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 60 0 0 {name=MAINCTLPN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2540 30 0 1 {name=l17 sig_type=std_logic lab=CTLM}
C {lab_pin.sym} 2500 60 0 0 {name=l18 sig_type=std_logic lab=PHHE}
C {lab_pin.sym} 2540 90 0 1 {name=l19 sig_type=std_logic lab=MAINP_CTL}
C {lab_pin.sym} 2540 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {small, Cr only} 2460 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 60 0 0 {name=MAINCTLPP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2960 90 0 1 {name=l21 sig_type=std_logic lab=CTLM}
C {lab_pin.sym} 2920 60 0 0 {name=l22 sig_type=std_logic lab=PHHEB}
C {lab_pin.sym} 2960 30 0 1 {name=l23 sig_type=std_logic lab=MAINP_CTL}
C {lab_pin.sym} 2960 60 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {small, Cr only} 2880 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MAINREFPN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=PHS}
C {lab_pin.sym} 20 350 0 1 {name=l27 sig_type=std_logic lab=MAINP_OUT}
C {lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {small, Cr only} -60 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=MAINREFPP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 440 350 0 1 {name=l29 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 400 320 0 0 {name=l30 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 440 290 0 1 {name=l31 sig_type=std_logic lab=MAINP_OUT}
C {lab_pin.sym} 440 320 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {small, Cr only} 360 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=MAINBIASPN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 860 290 0 1 {name=l33 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 820 320 0 0 {name=l34 sig_type=std_logic lab=PHS}
C {lab_pin.sym} 860 350 0 1 {name=l35 sig_type=std_logic lab=MAINP_CTL}
C {lab_pin.sym} 860 320 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {small, Cr only} 780 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 320 0 0 {name=MAINBIASPP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1280 350 0 1 {name=l37 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 1240 320 0 0 {name=l38 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 1280 290 0 1 {name=l39 sig_type=std_logic lab=MAINP_CTL}
C {lab_pin.sym} 1280 320 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {small, Cr only} 1200 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MAINOUTNN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1700 290 0 1 {name=l41 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1660 320 0 0 {name=l42 sig_type=std_logic lab=PHHE}
C {lab_pin.sym} 1700 350 0 1 {name=l43 sig_type=std_logic lab=MAINN_OUT}
C {lab_pin.sym} 1700 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {small, Cr only} 1620 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=MAINOUTNP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2120 350 0 1 {name=l45 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2080 320 0 0 {name=l46 sig_type=std_logic lab=PHHEB}
C {lab_pin.sym} 2120 290 0 1 {name=l47 sig_type=std_logic lab=MAINN_OUT}
C {lab_pin.sym} 2120 320 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {small, Cr only} 2040 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=MAINCTLNN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2540 290 0 1 {name=l49 sig_type=std_logic lab=CTLM}
C {lab_pin.sym} 2500 320 0 0 {name=l50 sig_type=std_logic lab=PHHE}
C {lab_pin.sym} 2540 350 0 1 {name=l51 sig_type=std_logic lab=MAINN_CTL}
C {lab_pin.sym} 2540 320 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {small, Cr only} 2460 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 320 0 0 {name=MAINCTLNP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2960 350 0 1 {name=l53 sig_type=std_logic lab=CTLM}
C {lab_pin.sym} 2920 320 0 0 {name=l54 sig_type=std_logic lab=PHHEB}
C {lab_pin.sym} 2960 290 0 1 {name=l55 sig_type=std_logic lab=MAINN_CTL}
C {lab_pin.sym} 2960 320 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {small, Cr only} 2880 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=MAINREFNN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 20 550 0 1 {name=l57 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 580 0 0 {name=l58 sig_type=std_logic lab=PHS}
C {lab_pin.sym} 20 610 0 1 {name=l59 sig_type=std_logic lab=MAINN_OUT}
C {lab_pin.sym} 20 580 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {small, Cr only} -60 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 580 0 0 {name=MAINREFNP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 440 610 0 1 {name=l61 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 400 580 0 0 {name=l62 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 440 550 0 1 {name=l63 sig_type=std_logic lab=MAINN_OUT}
C {lab_pin.sym} 440 580 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {small, Cr only} 360 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 580 0 0 {name=MAINBIASNN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 860 550 0 1 {name=l65 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 820 580 0 0 {name=l66 sig_type=std_logic lab=PHS}
C {lab_pin.sym} 860 610 0 1 {name=l67 sig_type=std_logic lab=MAINN_CTL}
C {lab_pin.sym} 860 580 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {small, Cr only} 780 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 580 0 0 {name=MAINBIASNP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1280 610 0 1 {name=l69 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 1240 580 0 0 {name=l70 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 1280 550 0 1 {name=l71 sig_type=std_logic lab=MAINN_CTL}
C {lab_pin.sym} 1280 580 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {small, Cr only} 1200 630 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 580 0 0 {name=SENSEAP model=cap_cmim spiceprefix=X m=1 w=4.1u l=4.1u}
C {lab_pin.sym} 1680 550 0 1 {name=l73 sig_type=std_logic lab=CTLA}
C {lab_pin.sym} 1680 610 0 1 {name=l74 sig_type=std_logic lab=AUXP}
T {25 fF, an eighth of the refresh cap} 1620 630 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2100 580 0 0 {name=SENSEAN model=cap_cmim spiceprefix=X m=1 w=4.1u l=4.1u}
C {lab_pin.sym} 2100 550 0 1 {name=l75 sig_type=std_logic lab=CTLA}
C {lab_pin.sym} 2100 610 0 1 {name=l76 sig_type=std_logic lab=AUXN}
T {25 fF, an eighth of the refresh cap} 2040 630 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2520 580 0 0 {name=REFRESHAP model=cap_cmim spiceprefix=X m=1 w=11.6u l=11.6u}
C {lab_pin.sym} 2520 550 0 1 {name=l77 sig_type=std_logic lab=AUXP_CTL}
C {lab_pin.sym} 2520 610 0 1 {name=l78 sig_type=std_logic lab=AUXP_OUT}
T {200 fF} 2460 630 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2940 580 0 0 {name=REFRESHAN model=cap_cmim spiceprefix=X m=1 w=11.6u l=11.6u}
C {lab_pin.sym} 2940 550 0 1 {name=l79 sig_type=std_logic lab=AUXN_CTL}
C {lab_pin.sym} 2940 610 0 1 {name=l80 sig_type=std_logic lab=AUXN_OUT}
T {200 fF} 2880 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=AUXOUTPN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 20 810 0 1 {name=l81 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} -20 840 0 0 {name=l82 sig_type=std_logic lab=PHS}
C {lab_pin.sym} 20 870 0 1 {name=l83 sig_type=std_logic lab=AUXP_OUT}
C {lab_pin.sym} 20 840 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {small, Cr only} -60 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 840 0 0 {name=AUXOUTPP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 440 870 0 1 {name=l85 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} 400 840 0 0 {name=l86 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 440 810 0 1 {name=l87 sig_type=std_logic lab=AUXP_OUT}
C {lab_pin.sym} 440 840 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {small, Cr only} 360 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=AUXCTLPN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 860 810 0 1 {name=l89 sig_type=std_logic lab=CTLA}
C {lab_pin.sym} 820 840 0 0 {name=l90 sig_type=std_logic lab=PHS}
C {lab_pin.sym} 860 870 0 1 {name=l91 sig_type=std_logic lab=AUXP_CTL}
C {lab_pin.sym} 860 840 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {small, Cr only} 780 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 840 0 0 {name=AUXCTLPP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1280 870 0 1 {name=l93 sig_type=std_logic lab=CTLA}
C {lab_pin.sym} 1240 840 0 0 {name=l94 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 1280 810 0 1 {name=l95 sig_type=std_logic lab=AUXP_CTL}
C {lab_pin.sym} 1280 840 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {small, Cr only} 1200 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 840 0 0 {name=AUXREFPN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1700 810 0 1 {name=l97 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 1660 840 0 0 {name=l98 sig_type=std_logic lab=PHH}
C {lab_pin.sym} 1700 870 0 1 {name=l99 sig_type=std_logic lab=AUXP_OUT}
C {lab_pin.sym} 1700 840 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {small, Cr only} 1620 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 840 0 0 {name=AUXREFPP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2120 870 0 1 {name=l101 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 2080 840 0 0 {name=l102 sig_type=std_logic lab=PHHB}
C {lab_pin.sym} 2120 810 0 1 {name=l103 sig_type=std_logic lab=AUXP_OUT}
C {lab_pin.sym} 2120 840 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {small, Cr only} 2040 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 840 0 0 {name=AUXBIASPN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2540 810 0 1 {name=l105 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 2500 840 0 0 {name=l106 sig_type=std_logic lab=PHH}
C {lab_pin.sym} 2540 870 0 1 {name=l107 sig_type=std_logic lab=AUXP_CTL}
C {lab_pin.sym} 2540 840 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {small, Cr only} 2460 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 840 0 0 {name=AUXBIASPP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2960 870 0 1 {name=l109 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 2920 840 0 0 {name=l110 sig_type=std_logic lab=PHHB}
C {lab_pin.sym} 2960 810 0 1 {name=l111 sig_type=std_logic lab=AUXP_CTL}
C {lab_pin.sym} 2960 840 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {small, Cr only} 2880 890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=AUXOUTNN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 20 1070 0 1 {name=l113 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} -20 1100 0 0 {name=l114 sig_type=std_logic lab=PHS}
C {lab_pin.sym} 20 1130 0 1 {name=l115 sig_type=std_logic lab=AUXN_OUT}
C {lab_pin.sym} 20 1100 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {small, Cr only} -60 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=AUXOUTNP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 440 1130 0 1 {name=l117 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} 400 1100 0 0 {name=l118 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 440 1070 0 1 {name=l119 sig_type=std_logic lab=AUXN_OUT}
C {lab_pin.sym} 440 1100 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {small, Cr only} 360 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=AUXCTLNN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 860 1070 0 1 {name=l121 sig_type=std_logic lab=CTLA}
C {lab_pin.sym} 820 1100 0 0 {name=l122 sig_type=std_logic lab=PHS}
C {lab_pin.sym} 860 1130 0 1 {name=l123 sig_type=std_logic lab=AUXN_CTL}
C {lab_pin.sym} 860 1100 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {small, Cr only} 780 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1100 0 0 {name=AUXCTLNP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1280 1130 0 1 {name=l125 sig_type=std_logic lab=CTLA}
C {lab_pin.sym} 1240 1100 0 0 {name=l126 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 1280 1070 0 1 {name=l127 sig_type=std_logic lab=AUXN_CTL}
C {lab_pin.sym} 1280 1100 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {small, Cr only} 1200 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1100 0 0 {name=AUXREFNN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1700 1070 0 1 {name=l129 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 1660 1100 0 0 {name=l130 sig_type=std_logic lab=PHH}
C {lab_pin.sym} 1700 1130 0 1 {name=l131 sig_type=std_logic lab=AUXN_OUT}
C {lab_pin.sym} 1700 1100 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {small, Cr only} 1620 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=AUXREFNP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2120 1130 0 1 {name=l133 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 2080 1100 0 0 {name=l134 sig_type=std_logic lab=PHHB}
C {lab_pin.sym} 2120 1070 0 1 {name=l135 sig_type=std_logic lab=AUXN_OUT}
C {lab_pin.sym} 2120 1100 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {small, Cr only} 2040 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1100 0 0 {name=AUXBIASNN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2540 1070 0 1 {name=l137 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 2500 1100 0 0 {name=l138 sig_type=std_logic lab=PHH}
C {lab_pin.sym} 2540 1130 0 1 {name=l139 sig_type=std_logic lab=AUXN_CTL}
C {lab_pin.sym} 2540 1100 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {small, Cr only} 2460 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1100 0 0 {name=AUXBIASNP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2960 1130 0 1 {name=l141 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 2920 1100 0 0 {name=l142 sig_type=std_logic lab=PHHB}
C {lab_pin.sym} 2960 1070 0 1 {name=l143 sig_type=std_logic lab=AUXN_CTL}
C {lab_pin.sym} 2960 1100 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {small, Cr only} 2880 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=MUXMAINN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 20 1330 0 1 {name=l145 sig_type=std_logic lab=CTLM}
C {lab_pin.sym} -20 1360 0 0 {name=l146 sig_type=std_logic lab=PHH}
C {lab_pin.sym} 20 1390 0 1 {name=l147 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 1360 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {drives the CM pair gate only} -60 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1360 0 0 {name=MUXMAINP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 440 1390 0 1 {name=l149 sig_type=std_logic lab=CTLM}
C {lab_pin.sym} 400 1360 0 0 {name=l150 sig_type=std_logic lab=PHHB}
C {lab_pin.sym} 440 1330 0 1 {name=l151 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 440 1360 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {drives the CM pair gate only} 360 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1360 0 0 {name=MUXAUXN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 860 1330 0 1 {name=l153 sig_type=std_logic lab=CTLA}
C {lab_pin.sym} 820 1360 0 0 {name=l154 sig_type=std_logic lab=PHS}
C {lab_pin.sym} 860 1390 0 1 {name=l155 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 860 1360 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {drives the CM pair gate only} 780 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1360 0 0 {name=MUXAUXP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1280 1390 0 1 {name=l157 sig_type=std_logic lab=CTLA}
C {lab_pin.sym} 1240 1360 0 0 {name=l158 sig_type=std_logic lab=PHSB}
C {lab_pin.sym} 1280 1330 0 1 {name=l159 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1280 1360 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {drives the CM pair gate only} 1200 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1360 0 0 {name=PRESETMN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1700 1330 0 1 {name=l161 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 1660 1360 0 0 {name=l162 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1700 1390 0 1 {name=l163 sig_type=std_logic lab=CTLM}
C {lab_pin.sym} 1700 1360 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {small, VBCM has little drive} 1620 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1360 0 0 {name=PRESETMP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2120 1390 0 1 {name=l165 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 2080 1360 0 0 {name=l166 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2120 1330 0 1 {name=l167 sig_type=std_logic lab=CTLM}
C {lab_pin.sym} 2120 1360 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {small, VBCM has little drive} 2040 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1360 0 0 {name=PRESETAN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 2540 1330 0 1 {name=l169 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 2500 1360 0 0 {name=l170 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2540 1390 0 1 {name=l171 sig_type=std_logic lab=CTLA}
C {lab_pin.sym} 2540 1360 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {small, VBCM has little drive} 2460 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1360 0 0 {name=PRESETAP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2960 1390 0 1 {name=l173 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 2920 1360 0 0 {name=l174 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2960 1330 0 1 {name=l175 sig_type=std_logic lab=CTLA}
C {lab_pin.sym} 2960 1360 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {small, VBCM has little drive} 2880 1410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=PRESETCN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 20 1590 0 1 {name=l177 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} -20 1620 0 0 {name=l178 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 1650 0 1 {name=l179 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 1620 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {small, VBCM has little drive} -60 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1620 0 0 {name=PRESETCP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 440 1650 0 1 {name=l181 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 400 1620 0 0 {name=l182 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 440 1590 0 1 {name=l183 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 440 1620 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {small, VBCM has little drive} 360 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1620 0 0 {name=PRESETRPN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 860 1590 0 1 {name=l185 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 1620 0 0 {name=l186 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 860 1650 0 1 {name=l187 sig_type=std_logic lab=MAINP_OUT}
C {lab_pin.sym} 860 1620 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {small, Cr only} 780 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1620 0 0 {name=PRESETRPP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1280 1650 0 1 {name=l189 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1240 1620 0 0 {name=l190 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1280 1590 0 1 {name=l191 sig_type=std_logic lab=MAINP_OUT}
C {lab_pin.sym} 1280 1620 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {small, Cr only} 1200 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1620 0 0 {name=PRESETRNN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1700 1590 0 1 {name=l193 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1660 1620 0 0 {name=l194 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1700 1650 0 1 {name=l195 sig_type=std_logic lab=MAINN_OUT}
C {lab_pin.sym} 1700 1620 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {small, Cr only} 1620 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1620 0 0 {name=PRESETRNP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2120 1650 0 1 {name=l197 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2080 1620 0 0 {name=l198 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2120 1590 0 1 {name=l199 sig_type=std_logic lab=MAINN_OUT}
C {lab_pin.sym} 2120 1620 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {small, Cr only} 2040 1670 0 0 0.18 0.18 {}
C {capa.sym} 2520 1620 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 2520 1590 0 1 {name=l201 sig_type=std_logic lab=CTLM}
C {lab_pin.sym} 2520 1650 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {wire load estimate} 2460 1670 0 0 0.18 0.18 {}
C {capa.sym} 2940 1620 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 2940 1590 0 1 {name=l203 sig_type=std_logic lab=CTLA}
C {lab_pin.sym} 2940 1650 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {wire load estimate} 2880 1670 0 0 0.18 0.18 {}
C {capa.sym} 0 1880 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 0 1850 0 1 {name=l205 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 0 1910 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {wire load estimate, route to the CM pair} -60 1930 0 0 0.18 0.18 {}
C {capa.sym} 420 1880 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 420 1850 0 1 {name=l207 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 1910 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {wire load estimate, sense cap bottom plate} 360 1930 0 0 0.18 0.18 {}
C {capa.sym} 840 1880 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 840 1850 0 1 {name=l209 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 840 1910 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {wire load estimate, sense cap bottom plate} 780 1930 0 0 0.18 0.18 {}
C {capa.sym} 1260 1880 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 1260 1850 0 1 {name=l211 sig_type=std_logic lab=AUXP}
C {lab_pin.sym} 1260 1910 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {wire load estimate, sense cap bottom plate} 1200 1930 0 0 0.18 0.18 {}
C {capa.sym} 1680 1880 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 1680 1850 0 1 {name=l213 sig_type=std_logic lab=AUXN}
C {lab_pin.sym} 1680 1910 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {wire load estimate, sense cap bottom plate} 1620 1930 0 0 0.18 0.18 {}
