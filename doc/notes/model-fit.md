# Fitting the channel model

The `model` bench (`model/model.py`) simulates the channel at its corner in five short decks from `model/decks/`, fits the parameters of `model/rxfe_model.sv` to them, and runs the model in Icarus on a 1 uA step, a swept tone and its own noise. Every transistor figure it uses is taken with the core extracted, like the rest of the channel's figures, and the other blocks on their schematics.

## What is fitted

| Parameter | Deck | How |
|---|---|---|
| `zt_ohm` | `ac.sp`, dark, 100 kHz to 20 GHz | transimpedance at 1 MHz |
| `f0_hz`, `q`, `fp_hz` | `ac.sp`, dark | complex pair and real pole fitted to the magnitude from 1 MHz to twice the bandwidth, with the phase weighed lightly |
| `f_low_hz` | `ac.sp`, 10 uA of light, 1 kHz to 100 MHz | low -3 dB corner under the mid-band level |
| `noise_white`, `noise_slope` | `noise.sp`, 10 uA of light, 1 kHz to 10 GHz | output noise power matched from 1 to 100 MHz by the white part, and over the whole sweep by both parts |
| `offset_v`, `dac_v` | `dac.sp`, blank high | output at each code and half state, taken about the untrimmed offset |
| `sink_max_a` | `sink.sp`, blank low, code 8 | photocurrent at which the output, loop closed, passes 20 mV, less the light that the model needs for 20 mV above its dark output |
| `latch_offset_v` | `latch.sp`, blank high, code 8 with the half step on | trip point of the latch at the buffer's outputs, by a bisection of the photocurrent |

The noise is fitted at the output, not at the input. Above the bandwidth the later stages add noise of their own, which the front's poles do not shape, so the input-referred density rises far faster than white^2 + (slope f)^2 can follow. At tt it is 20 pA/sqrt(Hz) at 2 GHz and 649 pA/sqrt(Hz) at 10 GHz, against 9.7 and 40 pA/sqrt(Hz) from the old fit. The same form fitted to the input density from 1 MHz to 10 GHz, each point weighed by its own level, gives 1.42 mV rms at the output at tt, 7% under `.noise`. The two conditions at the output are linear in the squares of the two parts, so they are solved exactly and the totals agree. The fitted output density lies within about 20% of `.noise` from 100 MHz to 2 GHz and below it further up (2.4 against 8.9 nV/sqrt(Hz) at 5 GHz), where the model's filters fall faster than the channel.

The fit uses the model's output density as the model computes it, not the continuous one. Each filter section is a bilinear transform prewarped at its own pole, and the rising part is a first difference of white noise, which droops to 2/pi of a true derivative at the step's Nyquist frequency (9.95 GHz). With the continuous responses the model's noise in Icarus came out 3% under `.noise` at tt.

The sink's range comes from operating points of the whole channel with the loop closed. While the sink keeps up, the output stays within a few mV of zero, and once the sink is at its limit the output rises with the light. A bisection over 0 to 300 uA finds the photocurrent where the output passes 20 mV. The model's output above its limit is Zt (iph - sink_max_a) plus its dark output at code 8, so `sink_max_a` is set to give the same crossing.

The latch's trip point is found in the channel too, with the DAC at the search's first trial and blank high. Each of 10 trials sets the photocurrent, starts from the operating point and strobes once, and reads `cmp` 12.66 ns after the strobe, when the search's next clock edge would sample it (one 77.76 MHz period less the 0.2 ns of the bridges). The trip point is the middle of the last bracket, whose two outputs are about 20 uV apart.

## Rows

| Row | Figure | Limit | What is compared |
|---|---|---|---|
| `model_bandwidth` | `model.bw_error_pct` | at most 10% | the model's -3 dB frequency from its swept tone in Icarus, against ngspice's `.meas` on the dark AC run |
| `model_transimpedance` | `model.zt_dbohm` | at least 66 dBOhm | the model's transimpedance at 1 MHz in Icarus |
| `model_transimpedance_error` | `model.zt_error_db` | -0.5 to +0.5 dB | the model's transimpedance at 1 MHz in Icarus less ngspice's `.meas` at 1 MHz |
| `model_noise` | `model.noise_error_pct` | -10 to +10% | the model's output rms in Icarus, noise on and no signal, over 100000 steps, against ngspice's `onoise_total` over 1 kHz to 10 GHz |

The references come from ngspice alone. `ac.sp` measures the transimpedance at 1 MHz, the first fall 3 dB below it and the peaking with `.meas`, and `noise.sp` prints `onoise_total`. The bench reads them from the decks' logs, each exactly once, and the fit never sees them. The AC and noise files are read by their column names, so a missing or renamed column stops the bench.

Each row was checked against a deliberate error, on a copy of the project with `signoff sim signoff/rxfe.toml model --corner tt --samples 0`. None of these edits is kept.

| Edit | Result |
|---|---|
| the model's gain doubled (`x0 = 2.0 * zt_ohm * i_in`) | `zt_error_db` = 6.02 dB and `noise_error_pct` = 101.6%, both rows missed |
| the reader drops the imaginary part | the fit's poles move to 365 MHz and 151 MHz, `bw_error_pct` = 60.4%, missed |
| `ac.sp` writes only the real part | the bench stops on the missing `zt_im` column, and every model row is left unmeasured |

## Figures

From `signoff sim signoff/rxfe.toml model --corner CORNER --samples 0` at each corner, core extracted. Noise is in mV rms at the output.

| Corner | Zt (dBOhm) | Zt error (dB) | Bandwidth, ngspice (MHz) | Bandwidth, model (MHz) | Error (%) | Noise, ngspice | Noise, model | Error (%) | `sink_max_a` (uA) | `latch_offset_v` (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 73.56 | 0.00004 | 963.0 | 970.2 | 0.75 | 1.521 | 1.534 | 0.80 | 82.5 | -0.009 |
| ss_cold | 73.91 | -0.00002 | 916.8 | 925.6 | 0.97 | 1.341 | 1.354 | 0.91 | 72.1 | 0.260 |
| ss_hot | 74.73 | -0.00004 | 801.2 | 807.2 | 0.75 | 1.683 | 1.697 | 0.83 | 66.1 | 0.011 |
| ff_cold | 72.21 | -0.00005 | 1161.8 | 1171.5 | 0.83 | 1.314 | 1.323 | 0.64 | 106.0 | -0.008 |
| ff_hot | 72.20 | 0.00003 | 917.8 | 909.9 | 0.86 | 1.494 | 1.505 | 0.72 | 94.8 | 0.008 |
| ss_hot_rlow | 70.30 | -0.00004 | 1012.8 | 1017.7 | 0.49 | 1.361 | 1.372 | 0.82 | 83.8 | 0.006 |

The transimpedance error is micro-dB because the fit takes `zt_ohm` from the same AC run, so the row guards the model's code rather than the fit. The model's noise in Icarus lies 0.6 to 0.9% above the fit's own prediction (`fit_noise_mv`) at every corner, which all draw from the one fixed seed.

The bench also prints the input-referred noise over 1 kHz to 500 MHz, from `.noise` and from the fitted density (`spice_irn_ua`, `fit_irn_ua`). At tt they are 0.139 and 0.132 uA. The density rises steeply below 1 MHz (1.07 nA/sqrt(Hz) at 1 kHz at tt), because the average loop takes the gain away there, and the model's noise has no such part.

At tt the model bench took about 19 s, against about 8 s with three decks: `sink.sp` 4 s, `latch.sp` 7 s, the longer noise sweep under 1 s and the model's noise in Icarus 1 to 2 s.

## Failures on the way

- The noise fit came out at 6e-29 A/sqrt(Hz). The least-squares columns differed by about 40 orders of magnitude, so the solver dropped the white part. The fit works in pA/sqrt(Hz) and pA/sqrt(Hz) per GHz.
- The step response gave a transimpedance 1 dB low with the noise off. The record began while the DAC's output shift was still settling from time zero. The bench waits 20 ns before it records.
- The model's noise switch was set in an `initial` block of the model and cleared in one of the testbench, and the two ran in either order. It is a plusarg (`+rxfe_noise=0`), like the seed.
- The bench stopped with an `AttributeError` at every corner after the model moved to `model/`, because its fitting function was called `fit` and hid the module of that name. It is now `fit_channel`.
- The noise was fitted to the input density from 1 to 500 MHz, which gave the model 1.0 mV rms at the output at tt against 1.50 mV from `.noise` to 20 GHz. The fit is now made at the output to 10 GHz, as above.
- The bandwidth row compared the model with the very AC data that the fit read. With the imaginary part dropped on reading, the reference itself moved from 963 to 346 MHz and the row still passed. The reference now comes from `.meas` in `ac.sp`.
- The sink's range was first read from a DC sweep of the photocurrent in 2 uA steps. Under the sign-off settings every step of the sweep ended in gmin stepping and the deck took 23 s. Fifteen operating points of a bisection take about 3 s.
- The latch's trip point first came out in steps of 1 uV, because `outp` and `outn` were each measured with `.meas` and rounded before they were subtracted. The deck now measures their difference.
- With `cmp` read 9 ns after the strobe, the trip point at ss_cold was +0.82 mV. Read after 12.66 ns it was +0.26 mV, and with the strobe held for 30 ns +0.01 mV. Inputs under 1 mV take several ns to decide at ss_cold, so a short window reads as offset. The deck reads `cmp` when the search does, so `latch_offset_v` is the threshold that the search applies.
