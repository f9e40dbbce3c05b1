# Fitting the channel model

The model bench fits a complex pole pair and one real pole to the dark transimpedance from 1 MHz to twice the bandwidth, weighing the magnitude and taking the phase lightly. On the first runs the model's bandwidth, found from its own swept tone in Icarus, came within 1% of the transistors' at all six corners (`model` bench, `signoff sim`, core extracted). Three faults in the bench itself were found on the way, and each gave a plausible but wrong figure.

- The noise fit came out at 6e-29 A/sqrt(Hz). The least-squares columns (one and f squared, each over the squared density) differed by about 40 orders of magnitude, so the solver dropped the white part. The fit now works in GHz and pA/sqrt(Hz), and gives 5.7 pA/sqrt(Hz) white at tt.
- The step response gave a transimpedance 1 dB low with the noise off. The record began while the DAC's own output shift was still settling from time zero, which biased the level before the step. The bench now waits 20 ns before it records.
- The model's noise switch was set in an `initial` block of the model and cleared in one of the testbench, and the two ran in either order. It is now a plusarg (`+rxfe_noise=0`), like the seed.

The input noise from `.noise` rises steeply below 1 MHz (1.07 nA/sqrt(Hz) at 1 kHz at tt), because the average loop takes the gain away there and the output noise is referred through the lost gain. The fit uses 1 MHz to 500 MHz only, so the fitted density integrates to 0.126 uA against 0.139 uA from `.noise` over 1 kHz to 500 MHz at tt. The model bench prints both (`fit_irn_ua`, `spice_irn_ua`). ngspice's devices are silent in transient, so the model's noise is an estimate from `.noise` whatever the fit.
