power bench: active power at 10 MS/s with a full-scale tone
.param per=100n fin={31/(64*per)}
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler

vdiff vd 0 sin(0 0.4 {fin})
binp inp_src 0 v = v(vcm) + v(vd)/2
binn inn_src 0 v = v(vcm) - v(vd)/2
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
* PD for the first 10 ns, so every run starts parked and the preset counts from a known state
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vpark park 0 0
vtcon tcon 0 0

* IBIAS is counted at VDD
.tran 0.5n {15*per}
.meas tran supply_a avg i(vdd) from={5*per} to={15*per}
.meas tran bias_a avg i(vibias) from={5*per} to={15*per}
.meas tran active_mw param='1e3*vdd*(bias_a - supply_a)'
.end
