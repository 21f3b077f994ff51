thd20 bench: the thd bench at 20 MS/s
.param per=50n
.include $ROOT/benches/thd.inc
.end
