readout noise: the auxiliary outputs' level that the test mode reads, frozen as S2 and S3 open
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc

.include $ROOT/benches/noise_setup.inc

* S2 and S3 open at the end of phi_se and freeze the charge on each auxiliary stage's input
* node, which also holds its Miller capacitor. The stage then settles to the output that
* this charge allows, so the fast noise that S3 and the stage's own drain put on the output
* is not kept. That output moves by the output minus the Miller node minus the gate times
* its own capacitance over Cc (about 5 %).
bfrozen frozen 0 v = v(auxp) - v(xcore.xaux_millera) - 0.05*v(xia)
+ - v(auxn) + v(xcore.xaux_millerb) + 0.05*v(xib)

* From 100 kHz up, as in the noise bench, where the chokes that set the DC no longer act.
* The flicker noise below that moves the offset itself and is not averaged away.
.control
noise v(frozen) vinp_src dec 20 100k 10g
let frozen_uv = 1e6*onoise_total
print frozen_uv
.endc
.end
