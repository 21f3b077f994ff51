thd bench: 0.8 Vpp differential at 31/64 of the sample rate
.param per=100n
.include $ROOT/benches/thd.inc
.end
