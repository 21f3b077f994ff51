pd bench: power-down current with the clock stopped low
.param per=100n
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler

vclk clk_src 0 0
vinp_src inp_src vcm 0
vinn_src inn_src vcm 0
vpd pd 0 {vdd}
vpark park 0 0
vtcon tcon 0 0

.tran 1n 3u
.meas tran supply_a avg i(vdd) from=2u to=3u
.meas tran bias_a avg i(vibias) from=2u to=3u
.meas tran current_na param='1e9*(bias_a - supply_a)'
.end
