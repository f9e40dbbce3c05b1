Input-referred noise current of the receive front end, 1 kHz to 500 MHz, dark and at 10 uA of light
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u
iph 0 src dc 0 ac 1

* DAC at code 8 with the half step off, latch idle, blank low
xdut src iref vdig 0 0 0 0 0 0 cmp outp outn vdd vdig 0 bench_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) iph dec 40 1e3 500e6
setplot noise2
let irn_dark_ua = inoise_total * 1e6
let orn_mv = onoise_total * 1e3
echo "irn_dark_ua = $&irn_dark_ua"
echo "output_noise_dark_mv = $&orn_mv"
set irn_dark_ua = $&irn_dark_ua

* the average loop sinks 10 uA, so its sink and integrator add their noise
alter iph dc = 10u
noise v(outp,outn) iph dec 40 1e3 500e6
setplot noise4
let irn_light_ua = inoise_total * 1e6
let orn_mv = onoise_total * 1e3
echo "irn_light_ua = $&irn_light_ua"
echo "output_noise_light_mv = $&orn_mv"
let irn_ua = $irn_dark_ua
if irn_light_ua > irn_ua
  let irn_ua = irn_light_ua
end
echo "irn_ua = $&irn_ua"

* input-referred density, dark and lit, from the two spectra
setplot noise3
let inoise_dark = noise1.inoise_spectrum
let inoise_light = inoise_spectrum
wrdata noise_density.txt inoise_dark inoise_light
.endc
.end
