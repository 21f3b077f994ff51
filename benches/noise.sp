noise bench: sampled, held and free-stage output noise of the sampler, an estimate from .noise
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc

.include $ROOT/benches/noise_setup.inc

* Noise below 100 kHz is taken out by the offset storing, which runs every period. Above
* that the sampled and hold terms are counted in full and added as if uncorrelated, so the
* estimate errs high where the op-amp's flicker noise reaches into the megahertz range.
*
* The free term is the main stage's own noise from S5's opening to the read at the period's
* end, tread later. The hold loop set the output at the opening, so the change x(tread) - x(0)
* counts, with the density weighted by 4 sin^2(pi f tread). That drops what the loop had
* cancelled, below about 1/(2 pi tread). Above the hold loop's bandwidth it counts x(0) again,
* which the hold term already holds, so it errs high there by at most 2 in power.
.control
set wr_singlescale
set wr_vecnames

* sampling: voltage across the capacitors when S3 opens
noise v(stored) vinp_src dec 20 100k 10g
setplot noise1
let density = onoise_spectrum
wrdata noise_sample.dat density

* free main stage in sampling, weighted over each frequency bin
noise v(outp, outn) vinp_src dec 20 100k 10g
setplot noise3
let last = length(frequency) - 1
let flow = frequency[0, last - 1]
let fhigh = frequency[1, last]
let power = onoise_spectrum^2
let bin_power = (power[0, last - 1] + power[1, last])/2
let tread = 50e-9
let bin_weight = 2*(fhigh - flow) - (sin(2*pi*fhigh*tread) - sin(2*pi*flow*tread))/(pi*tread)
let free_power = mean(bin_power*bin_weight)*length(bin_weight)
let density = 2*onoise_spectrum*abs(sin(pi*frequency*tread))
wrdata noise_free.dat density

* hold: op-amp noise at the outputs through the flip-around loop
alter vsel dc = 1
alter vfree dc = 0
noise v(outp, outn) vinp_src dec 20 100k 10g
setplot noise5
let density = onoise_spectrum
wrdata noise_hold.dat density

let noise_sample_uv = 1e6*noise2.onoise_total
let noise_hold_uv = 1e6*noise6.onoise_total
let noise_free_uv = 1e6*sqrt(noise3.free_power)
let total_uv = sqrt(noise_sample_uv^2 + noise_hold_uv^2 + noise_free_uv^2)
print noise_sample_uv noise_hold_uv noise_free_uv total_uv
.endc
.end
