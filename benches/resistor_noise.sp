resistor noise bench: thermal noise of the kit's poly resistors in .noise against plain resistors
vdd vdd 0 {vdd}

* each poly resistor fed by 10 nA, beside a plain resistor set to its value below
ifeed_rppd 0 poly_rppd dc 10n ac 1
xpoly_rppd poly_rppd 0 0 rppd w=0.5u l=14u b=0 m=1
ifeed_rhigh 0 poly_rhigh dc 10n ac 1
xpoly_rhigh poly_rhigh 0 0 rhigh w=0.5u l=200u b=8 m=1
iplain_rppd 0 plain_rppd dc 0 ac 1
rplain_rppd plain_rppd 0 1k
iplain_rhigh 0 plain_rhigh dc 0 ac 1
rplain_rhigh plain_rhigh 0 1k

* 1 kHz lies above the flicker corner of both and below the corner that the rhigh sets with
* its own capacitance (about 200 kHz at 5.8 Mohm)
.control
op
let rppd_kohm = v(poly_rppd)/10n/1k
let rhigh_kohm = v(poly_rhigh)/10n/1k
let value = rppd_kohm*1k
alter rplain_rppd = $&value
let value = rhigh_kohm*1k
alter rplain_rhigh = $&value

noise v(poly_rppd) ifeed_rppd lin 1 1k 1k
let density = onoise_spectrum
set poly_rppd = "$&density"
noise v(plain_rppd) iplain_rppd lin 1 1k 1k
let density = onoise_spectrum
set plain_rppd = "$&density"
noise v(poly_rhigh) ifeed_rhigh lin 1 1k 1k
let density = onoise_spectrum
set poly_rhigh = "$&density"
noise v(plain_rhigh) iplain_rhigh lin 1 1k 1k
let density = onoise_spectrum
set plain_rhigh = "$&density"
setplot op1
let rppd_noise_ratio = $poly_rppd/$plain_rppd
let rhigh_noise_ratio = $poly_rhigh/$plain_rhigh
print rppd_kohm rhigh_kohm rppd_noise_ratio rhigh_noise_ratio
.endc
.end
