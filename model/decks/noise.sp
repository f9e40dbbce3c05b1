Model bench: output and input-referred noise of the receive front end at 10 uA of light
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
* to 10 GHz, about the model's Nyquist frequency of 9.95 GHz
noise v(outp,outn) iph dec 40 1e3 10e9
setplot noise1
wrdata model_noise.txt inoise_spectrum onoise_spectrum
setplot noise2
echo "spice_onoise_v = $&onoise_total"
.endc
.end
