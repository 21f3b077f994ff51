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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPA model=sg13_lv_pmos spiceprefix=X ng=20 m=1 w=40u l=0.5u}
C {lab_pin.sym} 20 90 0 1 {name=l1 sig_type=std_logic lab=OA}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=IA}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {100 uA at VSG near 0.53 V} -60 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=MNA model=sg13_lv_nmos spiceprefix=X ng=17 m=1 w=17u l=0.5u}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=OA}
C {lab_pin.sym} 400 60 0 0 {name=l6 sig_type=std_logic lab=XA}
C {lab_pin.sym} 440 90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {17x the VBN diode, drain sits higher} 360 110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 60 0 0 {name=CBATA model=cap_cmim spiceprefix=X m=1 w=18u l=18.5u}
C {lab_pin.sym} 840 30 0 1 {name=l9 sig_type=std_logic lab=XA}
C {lab_pin.sym} 840 90 0 1 {name=l10 sig_type=std_logic lab=IA}
T {battery 0.5 pF, bottom plate on IA} 780 110 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1260 60 0 0 {name=RBIASA model=rhigh spiceprefix=X m=1 b=8 w=0.5u l=40u body=VSS}
C {lab_pin.sym} 1260 30 0 1 {name=l11 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1260 90 0 1 {name=l12 sig_type=std_logic lab=VBN}
T {about 1.1 Mohm, 0.55 us with Cbat} 1200 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 0 {name=MPRENA model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1700 30 0 1 {name=l13 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1660 60 0 0 {name=l14 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1700 90 0 1 {name=l15 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {preset X to VBN} 1620 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=MPREPA model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2120 90 0 1 {name=l17 sig_type=std_logic lab=XA}
C {lab_pin.sym} 2080 60 0 0 {name=l18 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2120 30 0 1 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 60 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {preset, PMOS half} 2040 110 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2520 60 0 0 {name=RZA model=rppd spiceprefix=X m=1 b=0 w=1u l=3u body=VSS}
C {lab_pin.sym} 2520 30 0 1 {name=l21 sig_type=std_logic lab=IA}
C {lab_pin.sym} 2520 90 0 1 {name=l22 sig_type=std_logic lab=millera}
T {nulling resistor} 2460 110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2940 60 0 0 {name=CCA model=cap_cmim spiceprefix=X m=1 w=25.8u l=25.8u}
C {lab_pin.sym} 2940 30 0 1 {name=l23 sig_type=std_logic lab=millera}
C {lab_pin.sym} 2940 90 0 1 {name=l24 sig_type=std_logic lab=OA}
T {Miller 1.0 pF, bottom plate on OA} 2880 110 0 0 0.18 0.18 {}
C {capa.sym} 0 320 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 0 290 0 1 {name=l25 sig_type=std_logic lab=IA}
C {lab_pin.sym} 0 350 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {wire load estimate, Cbat bottom plate} -60 370 0 0 0.18 0.18 {}
C {capa.sym} 420 320 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 420 290 0 1 {name=l27 sig_type=std_logic lab=OA}
C {lab_pin.sym} 420 350 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {wire load estimate, Cc bottom plate} 360 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=MPB model=sg13_lv_pmos spiceprefix=X ng=20 m=1 w=40u l=0.5u}
C {lab_pin.sym} 860 350 0 1 {name=l29 sig_type=std_logic lab=OB}
C {lab_pin.sym} 820 320 0 0 {name=l30 sig_type=std_logic lab=IB}
C {lab_pin.sym} 860 290 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 320 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {100 uA at VSG near 0.53 V} 780 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X ng=17 m=1 w=17u l=0.5u}
C {lab_pin.sym} 1280 290 0 1 {name=l33 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1240 320 0 0 {name=l34 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1280 350 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 320 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {17x the VBN diode, drain sits higher} 1200 370 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 320 0 0 {name=CBATB model=cap_cmim spiceprefix=X m=1 w=18u l=18.5u}
C {lab_pin.sym} 1680 290 0 1 {name=l37 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1680 350 0 1 {name=l38 sig_type=std_logic lab=IB}
T {battery 0.5 pF, bottom plate on IB} 1620 370 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2100 320 0 0 {name=RBIASB model=rhigh spiceprefix=X m=1 b=8 w=0.5u l=40u body=VSS}
C {lab_pin.sym} 2100 290 0 1 {name=l39 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2100 350 0 1 {name=l40 sig_type=std_logic lab=VBN}
T {about 1.1 Mohm, 0.55 us with Cbat} 2040 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=MPRENB model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2540 290 0 1 {name=l41 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2500 320 0 0 {name=l42 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2540 350 0 1 {name=l43 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2540 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {preset X to VBN} 2460 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 320 0 0 {name=MPREPB model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2960 350 0 1 {name=l45 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2920 320 0 0 {name=l46 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2960 290 0 1 {name=l47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2960 320 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {preset, PMOS half} 2880 370 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=RZB model=rppd spiceprefix=X m=1 b=0 w=1u l=3u body=VSS}
C {lab_pin.sym} 0 550 0 1 {name=l49 sig_type=std_logic lab=IB}
C {lab_pin.sym} 0 610 0 1 {name=l50 sig_type=std_logic lab=millerb}
T {nulling resistor} -60 630 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 580 0 0 {name=CCB model=cap_cmim spiceprefix=X m=1 w=25.8u l=25.8u}
C {lab_pin.sym} 420 550 0 1 {name=l51 sig_type=std_logic lab=millerb}
C {lab_pin.sym} 420 610 0 1 {name=l52 sig_type=std_logic lab=OB}
T {Miller 1.0 pF, bottom plate on OB} 360 630 0 0 0.18 0.18 {}
C {capa.sym} 840 580 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 840 550 0 1 {name=l53 sig_type=std_logic lab=IB}
C {lab_pin.sym} 840 610 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {wire load estimate, Cbat bottom plate} 780 630 0 0 0.18 0.18 {}
C {capa.sym} 1260 580 0 0 {name=C4 m=1 value=20f}
C {lab_pin.sym} 1260 550 0 1 {name=l55 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1260 610 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {wire load estimate, Cc bottom plate} 1200 630 0 0 0.18 0.18 {}
