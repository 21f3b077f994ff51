* cells of the two-level deck
.subckt top_cell in out vdd vss
xsw in vdd mid vss rhs_switches ; placed once
xload out mid vss rload
.ends
.subckt rload x y vss
r1 x y 1k
.ends
.subckt rhs_switches p g q vss
XM1 p g
+ inner vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 inner q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XC1 p inner cap_cmim w=1u l=1u m=1
.ends
