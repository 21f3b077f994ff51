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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPA model=sg13_lv_pmos spiceprefix=X ng=6 m=1 w=12u l=0.5u}
C {lab_pin.sym} 20 90 0 1 {name=l1 sig_type=std_logic lab=OA}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=IA}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {30 uA, main PMOS density} -60 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=MNA model=sg13_lv_nmos spiceprefix=X ng=5 m=1 w=10u l=1u}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=OA}
C {lab_pin.sym} 400 60 0 0 {name=l6 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 440 90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {5x the VBNA diode, drain sits higher} 360 110 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 60 0 0 {name=RZA model=rppd spiceprefix=X m=1 b=0 w=0.5u l=14u body=VSS}
C {lab_pin.sym} 840 30 0 1 {name=l9 sig_type=std_logic lab=IA}
C {lab_pin.sym} 840 90 0 1 {name=l10 sig_type=std_logic lab=millera}
T {7.3 kohm, zero under the C load pole} 780 110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 60 0 0 {name=CCA model=cap_cmim spiceprefix=X m=1 w=31.6u l=31.6u}
C {lab_pin.sym} 1260 30 0 1 {name=l11 sig_type=std_logic lab=millera}
C {lab_pin.sym} 1260 90 0 1 {name=l12 sig_type=std_logic lab=OA}
T {Miller 1.5 pF, sets sampling loop} 1200 110 0 0 0.18 0.18 {}
C {capa.sym} 1680 60 0 0 {name=C1 m=1 value=30f}
C {lab_pin.sym} 1680 30 0 1 {name=l13 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1680 90 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {wire load estimate, Cc bottom plate} 1620 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=MPB model=sg13_lv_pmos spiceprefix=X ng=6 m=1 w=12u l=0.5u}
C {lab_pin.sym} 2120 90 0 1 {name=l15 sig_type=std_logic lab=OB}
C {lab_pin.sym} 2080 60 0 0 {name=l16 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2120 30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 60 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {30 uA, main PMOS density} 2040 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 60 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X ng=5 m=1 w=10u l=1u}
C {lab_pin.sym} 2540 30 0 1 {name=l19 sig_type=std_logic lab=OB}
C {lab_pin.sym} 2500 60 0 0 {name=l20 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 2540 90 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 60 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {5x the VBNA diode, drain sits higher} 2460 110 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2940 60 0 0 {name=RZB model=rppd spiceprefix=X m=1 b=0 w=0.5u l=14u body=VSS}
C {lab_pin.sym} 2940 30 0 1 {name=l23 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2940 90 0 1 {name=l24 sig_type=std_logic lab=millerb}
T {7.3 kohm, zero under the C load pole} 2880 110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CCB model=cap_cmim spiceprefix=X m=1 w=31.6u l=31.6u}
C {lab_pin.sym} 0 290 0 1 {name=l25 sig_type=std_logic lab=millerb}
C {lab_pin.sym} 0 350 0 1 {name=l26 sig_type=std_logic lab=OB}
T {Miller 1.5 pF, sets sampling loop} -60 370 0 0 0.18 0.18 {}
C {capa.sym} 420 320 0 0 {name=C2 m=1 value=30f}
C {lab_pin.sym} 420 290 0 1 {name=l27 sig_type=std_logic lab=OB}
C {lab_pin.sym} 420 350 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {wire load estimate, Cc bottom plate} 360 370 0 0 0.18 0.18 {}
