* op-amp core's gate load on PRE and PREB: typed out by tools/make_core_preset_load.py
* The copies sit with drain and source on a mid-rail level, where the core's nodes sit.
.subckt core_preset_load VDD VSS PRE PREB LEVEL
Xmain_stage_MQON LEVEL PRE LEVEL VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
Xmain_stage_MCONNA LEVEL PREB LEVEL VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xmain_stage_MCONPA LEVEL PRE LEVEL VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
Xmain_stage_MQUIETNA LEVEL PRE LEVEL VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xmain_stage_MQUIETPA LEVEL PREB LEVEL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xmain_stage_MPRENA LEVEL PRE LEVEL VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xmain_stage_MIDLENA LEVEL PRE LEVEL VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xmain_stage_MIDLEPA LEVEL PREB LEVEL VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xmain_stage_MPREPA LEVEL PREB LEVEL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xmain_stage_MCONNB LEVEL PREB LEVEL VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xmain_stage_MCONPB LEVEL PRE LEVEL VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
Xmain_stage_MQUIETNB LEVEL PRE LEVEL VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xmain_stage_MQUIETPB LEVEL PREB LEVEL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xmain_stage_MPRENB LEVEL PRE LEVEL VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xmain_stage_MIDLENB LEVEL PRE LEVEL VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xmain_stage_MIDLEPB LEVEL PREB LEVEL VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xmain_stage_MPREPB LEVEL PREB LEVEL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xaux_stage_MQON LEVEL PRE LEVEL VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xaux_stage_MIDLENA LEVEL PRE LEVEL VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xaux_stage_MIDLEPA LEVEL PREB LEVEL VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xaux_stage_MIDLENB LEVEL PRE LEVEL VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xaux_stage_MIDLEPB LEVEL PREB LEVEL VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
