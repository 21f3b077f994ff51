* three fingers of one device, one finger on another gate, a capacitor
.subckt pair d1 d2 g1 g2 s VSS
X0 d1 g1 s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X1 s g1 d1 VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=0.8u w=1u l=0.5u pre_layout=0
X2 d1 g1 s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X3 d2 g2 s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X4 d2 g1 s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=0.5u pre_layout=0
C0 d1 d2 1.5e-16
.ends pair
