Model bench: input-referred noise density of the receive front end at 10 uA of light
.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @ROOT@/spice/rxfe.spice
.include @ROOT@/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u
iph 0 src dc 10u ac 1

xdut src iref vdig 0 0 0 0 0 0 cmp outp outn vdd vdig 0 bench_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) iph dec 40 1e3 500e6
setplot noise1
wrdata model_noise.txt inoise_spectrum
setplot noise2
let irn_ua = inoise_total * 1e6
echo "spice_irn_ua = $&irn_ua"
.endc
.end
