v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rhs_aux_stage: typed out by tools/spice2sch.py from xschem/src/rhs_aux_stage.spice; edit the source} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p0 lab=VDD}
C {iopin.sym} 140 -120 0 0 {name=p1 lab=VSS}
C {ipin.sym} 280 -120 0 0 {name=p2 lab=IA}
C {ipin.sym} 420 -120 0 0 {name=p3 lab=IB}
C {opin.sym} 560 -120 0 0 {name=p4 lab=OA}
C {opin.sym} 700 -120 0 0 {name=p5 lab=OB}
C {ipin.sym} 840 -120 0 0 {name=p6 lab=VBNA}
C {ipin.sym} 980 -120 0 0 {name=p7 lab=PRE}
C {ipin.sym} 1120 -120 0 0 {name=p8 lab=PREB}
C {ipin.sym} 1260 -120 0 0 {name=p9 lab=PDIB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNQ model=sg13_lv_nmos spiceprefix=X ng=2 m=1 w=5u l=1u}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=quietdrain}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {1/2 of aux load, slews IA and Cc from VDD} -60 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=MQON model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 400 60 0 0 {name=l6 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 440 90 0 1 {name=l7 sig_type=std_logic lab=quietdrain}
C {lab_pin.sym} 440 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {on the drain side, so the copy stays exact} 360 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 60 0 0 {name=MPQ model=sg13_lv_pmos spiceprefix=X ng=3 m=1 w=6u l=0.5u}
C {lab_pin.sym} 860 90 0 1 {name=l9 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 820 60 0 0 {name=l10 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {1/2 of aux PMOS} 780 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 0 {name=MPDQ model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {lab_pin.sym} 1280 90 0 1 {name=l13 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 1240 60 0 0 {name=l14 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {off level in power-down} 1200 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 0 {name=MIDLENA model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=IA}
C {lab_pin.sym} 1660 60 0 0 {name=l18 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1700 90 0 1 {name=l19 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 1700 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {idles half A in preset} 1620 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=MIDLEPA model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 2120 90 0 1 {name=l21 sig_type=std_logic lab=IA}
C {lab_pin.sym} 2080 60 0 0 {name=l22 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 2120 60 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {idle, PMOS half} 2040 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 60 0 0 {name=MIDLENB model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {lab_pin.sym} 2540 30 0 1 {name=l25 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2500 60 0 0 {name=l26 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2540 90 0 1 {name=l27 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 2540 60 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {idles half B in preset} 2460 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 60 0 0 {name=MIDLEPB model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.13u}
C {lab_pin.sym} 2960 90 0 1 {name=l29 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2920 60 0 0 {name=l30 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2960 30 0 1 {name=l31 sig_type=std_logic lab=gatequiet}
C {lab_pin.sym} 2960 60 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {idle, PMOS half} 2880 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPA model=sg13_lv_pmos spiceprefix=X ng=6 m=1 w=12u l=0.5u}
C {lab_pin.sym} 20 350 0 1 {name=l33 sig_type=std_logic lab=OA}
C {lab_pin.sym} -20 320 0 0 {name=l34 sig_type=std_logic lab=IA}
C {lab_pin.sym} 20 290 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {30 uA, main PMOS density} -60 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=MNA model=sg13_lv_nmos spiceprefix=X ng=5 m=1 w=10u l=1u}
C {lab_pin.sym} 440 290 0 1 {name=l37 sig_type=std_logic lab=OA}
C {lab_pin.sym} 400 320 0 0 {name=l38 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 440 350 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {5x the VBNA diode, drain sits higher} 360 370 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 320 0 0 {name=RZA model=rppd spiceprefix=X m=1 b=0 w=0.5u l=14u body=VSS}
C {lab_pin.sym} 840 290 0 1 {name=l41 sig_type=std_logic lab=IA}
C {lab_pin.sym} 840 350 0 1 {name=l42 sig_type=std_logic lab=millera}
T {7.3 kohm, zero under the C load pole} 780 370 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 320 0 0 {name=CCA model=cap_cmim spiceprefix=X m=1 w=31.6u l=31.6u}
C {lab_pin.sym} 1260 290 0 1 {name=l43 sig_type=std_logic lab=millera}
C {lab_pin.sym} 1260 350 0 1 {name=l44 sig_type=std_logic lab=OA}
T {Miller 1.5 pF, sets sampling loop} 1200 370 0 0 0.18 0.18 {}
C {capa.sym} 1680 320 0 0 {name=C1 m=1 value=30f}
C {lab_pin.sym} 1680 290 0 1 {name=l45 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1680 350 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {wire load estimate, Cc bottom plate} 1620 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=MPB model=sg13_lv_pmos spiceprefix=X ng=6 m=1 w=12u l=0.5u}
C {lab_pin.sym} 2120 350 0 1 {name=l47 sig_type=std_logic lab=OB}
C {lab_pin.sym} 2080 320 0 0 {name=l48 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2120 290 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 320 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {30 uA, main PMOS density} 2040 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X ng=5 m=1 w=10u l=1u}
C {lab_pin.sym} 2540 290 0 1 {name=l51 sig_type=std_logic lab=OB}
C {lab_pin.sym} 2500 320 0 0 {name=l52 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 2540 350 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 320 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {5x the VBNA diode, drain sits higher} 2460 370 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2940 320 0 0 {name=RZB model=rppd spiceprefix=X m=1 b=0 w=0.5u l=14u body=VSS}
C {lab_pin.sym} 2940 290 0 1 {name=l55 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2940 350 0 1 {name=l56 sig_type=std_logic lab=millerb}
T {7.3 kohm, zero under the C load pole} 2880 370 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 580 0 0 {name=CCB model=cap_cmim spiceprefix=X m=1 w=31.6u l=31.6u}
C {lab_pin.sym} 0 550 0 1 {name=l57 sig_type=std_logic lab=millerb}
C {lab_pin.sym} 0 610 0 1 {name=l58 sig_type=std_logic lab=OB}
T {Miller 1.5 pF, sets sampling loop} -60 630 0 0 0.18 0.18 {}
C {capa.sym} 420 580 0 0 {name=C2 m=1 value=30f}
C {lab_pin.sym} 420 550 0 1 {name=l59 sig_type=std_logic lab=OB}
C {lab_pin.sym} 420 610 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {wire load estimate, Cc bottom plate} 360 630 0 0 0.18 0.18 {}
