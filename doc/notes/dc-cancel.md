# Average-photocurrent loop

`dc_cancel` integrates outp − outn and sinks the integral's current from `pd`, so the output mean sits at zero differential under light. It is a gm-C integrator whose output `ctl` drives a PMOS transconductor, and an NMOS mirror turns that current into the sink at `pd`. The channel ties `ctl` to the transconductor's gate (`gate`), and `rxfe_open` brings both out so that `loops` can open the loop there. Every figure below is from `signoff sim` on the schematic.

## Sizing

| Part | Devices | Size | Why |
|---|---|---|---|
| Input resistors | RIA, RIB, `res_high_po_0p35` | 100 kΩ | keep the pair's gate capacitance off the outputs |
| Input pair | MIA, MIB, `nfet_01v8_lvt` | W = 20, L = 16 µm | 320 µm² a side for σ ≈ 0.5 mV, long for output resistance, LVT for 0.85 V of input common mode |
| Degeneration | RSA, RSB, `res_high_po_1p41` | 18 kΩ each | gm_int ≈ 2/(RSA + RSB + 2/gm), 26 µS at tt |
| Tail | MT, switched by MTS | 9 µA at tt | from the new 10 µA branch `ibdc` of `bias` |
| Mirror | MPA, MPB, `pfet_01v8_lvt`, with RMA, RMB | W = 32, L = 8 µm, 28 kΩ | LVT like the transconductor, so `ctl` at the loop's operating point sits near the mirror diode |
| Integrating capacitor | CI, `cap_mim_m3_1` | 4 × 30 × 30 µm, 7.3 pF to `vdd` | sets the loop's unity gain; tied to `vdd` so a supply step moves `ctl` with MG's source |
| Transconductor | MG, `pfet_01v8_lvt`, with RP | W = 48, L = 4 µm, 1.2 kΩ | 0 to 50 µA for about 0.4 V of `ctl` |
| Sink mirror | MSD, MS, `nfet_01v8_lvt`, with RSD, RS | W = 24, L = 1 µm, 9 kΩ each | MS at `pd`, degenerated for low noise |
| Clamp | MGR, MCR, MRN and MCL | MGR a replica of MG at 0.12 µA | MCL sinks from `ctl` when it rises past MG's edge of conduction |
| Blank | MNI, MPI, MBU, MTS | | while `blank` is high the tail is off and MBU pulls `ctl` onto the clamp |

The loop gain is gm_int × Zt × gm_sink / (s C). With gm_int ≈ 26 µS (both sides reach `ctl` through the mirror), Zt ≈ 4.7 kΩ and gm_sink ≈ 80 µS at 10 µA, its unity gain comes to about 210 kHz by hand, and `loops` measures 169 kHz at tt. The loop is a single integrator around a channel whose poles are above 500 MHz, so its margin is 79° or more at every corner.

The block draws about 19 µA from `vdd` plus twice the sink current, since MG's current also flows in the mirror diode MSD.

The transconductor is referred to `vdd`, so `ctl` works from about 0.45 V below the supply (the edge of conduction) to about 0.85 V below it (50 µA). That keeps both the pair and the mirror saturated at every output common mode, which follows the supply through the buffer's LVT loads.

## Clamp and blank

MGR is a copy of MG held at 0.12 µA from `ib`, and MCR a copy of MCL stacked on it. MCL's gate sits one MCR drop below MGR's gate, so MCL starts to sink from `ctl` as `ctl` rises past MGR's gate voltage. In the dark with a negative trimmed offset the integrator pulls `ctl` up and MCL holds it there, so nothing winds up however long the dark lasts. The clamp is soft: with only the integrator's few tens of nA on it, MG still carries a few hundred nA, which moves the dark output by about 2 mV at tt (`acquire`, `dark_high_mv` against the `dac` bench's output at code 8). The offset rows judge the search before `blank` falls, so this never reaches them.

While `blank` is high, MTS turns the tail off and MBU pulls `ctl` up with a few µA, which MCL takes, so MG and the sink are off during the search.

## Figures

From `signoff sim` at each corner on the schematic, with the nominal design unless a row says samples.

| Figure | tt | Range over the six corners | Bench |
|---|---|---|---|
| Low cutoff at 10 µA | 148 kHz | 114 kHz (ss_hot_rlow) to 187 kHz (ff_cold) | `ac` |
| Loop phase margin at 10 µA | 81° at 169 kHz | 79° (ss_cold) and more | `loops` |
| Output mean at 10 µA | 1.15 mV | up to 1.59 mV (ff_hot) | `light` |
| Output mean at 10 µA, 12 samples | σ 0.69 mV, worst 2.2 mV | worst 2.8 mV (ff_hot) | `light` |
| Output mean at 50 µA, 100 mV below the supply | 0.71 mV | up to 0.98 mV (ss_hot) | `light` |
| Acquisition, code one step either side of 7 | 3.7 µs | up to 4.7 µs (ss_hot_rlow) | `acquire` |
| Input noise at 10 µA (dark) | 0.139 µA (0.119 µA) | up to 0.167 µA (ss_hot_rlow) | `noise` |
| Noise the loop adds at 10 µA, root of the difference of squares | 72 nA | 58 nA (ff_hot) to 78 nA (ss_hot_rlow) | `noise` |
| `link`, sliced at zero: bit errors, eye, jitter | 0, 91.9 mV, 0.006 UI | 0 errors; eye from 63.7 mV (ss_hot_rlow); jitter up to 0.009 UI (ff_hot) | `link` at tt, ss_cold, ff_hot, ss_hot_rlow |
| Integrator gain at 100 Hz and 10 µA, `ctl` over outp − outn | 44.2 dB | 38.0 dB (ff_hot) to 44.9 dB (ss_cold) | `loops` |

The sampled row was run at tt, ss_cold, ss_hot, ff_cold and ff_hot. In `link`, a dark current of 3.3 µA puts about +15 mV on the output before the search, which ends at code 10 at tt, ss_cold, ff_hot and ss_hot_rlow, three steps above the dark channel's 7. The eye is then sliced at zero with no bit errors at those corners.

## Open points

The loop adds about 72 nA of input noise at tt, against the 30 nA that the budget gives it. Split by band (`noise` at tt, light against dark), 55 nA of it lies between 1 and 10 kHz and 27 nA between 10 and 100 kHz, and only about 35 nA above 10 MHz, where the sink and its mirror add their white noise. So the integrator's own input noise dominates, lifted by the loop below its unity gain: the two 100 kΩ input resistors, the mirror with its degeneration and the 36 kΩ of pair degeneration. Two trials did not close the gap. Input resistors of 40 kΩ gave 64 nA, and mirror degeneration of 56 kΩ gave 63 nA but left MPB 26 mV of saturation margin at ff_hot and 3.5 mV of output mean there. The specification's 1 µA is far off (0.167 µA at worst), but the loop's own budget is not met.

The integrator's gain is 44.2 dB at tt and falls to 38.0 dB at ff_hot, under the 46 dB target. At tt it is bounded by the pair's own gm·ro, since the degeneration raises MIB's output resistance by as much as it lowers gm, and a longer or wider pair (W = 25, L = 20 µm or W = 40, L = 16 µm) moved it by less than 1 dB while costing up to 6° of loop margin. At ff_hot MG needs so little gate drive that `ctl` sits 0.48 V below the supply at 10 µA, and MPB is then only 132 mV from saturation (`ac`). A smaller MCL, which would keep the clamp further off, changed nothing there. The rows the gain serves hold with room: 0.98 mV at 50 µA against 2 mV, and 2.8 mV at 10 µA against 12 mV.

## Failures on the way

The first cut drove an NMOS sink at `pd` straight from the integrator, an NMOS pair with a PMOS mirror whose output was `ctl`. With the mirror at W = 4, L = 8 µm the diode side sat at 0.50 V, the pair was in triode and `light` at tt left 22 mV under 50 µA. A wider mirror fixed the triode, but the pair's output device then needed `ctl` above the input common mode less a threshold, while the NMOS sink needs `ctl` near its own threshold for small currents. At ff_hot (output common mode 1.31 V) the two overlap nowhere, and at tt the finite gain left −6.9 mV under 10 µA. The fix is the PMOS transconductor referred to `vdd`, with the NMOS mirror to `pd`.

The clamp's current source was first an `nfet_01v8` of W = 0.42, L = 20 µm. At ss, 85 °C its model bin has a negative Pclm, which plain ngspice refuses and the sign-off settings let through. The clamp then held `ctl` with the sink at 27 µA, and `light` at ss_hot_rlow read −58.6 mV. L = 8 µm is in a sound bin.

The loop's tail at W = 4 µm had 47.7 mV of saturation margin at ss_hot_rlow (`ac`, against the 50 mV row). W = 8 µm for MT, MB and MTS gives 75 mV.

With 0.35 µm wide degeneration and mirror resistors, the 12-sample `light` run at tt had σ = 1.7 mV and a worst sample of 5.1 mV: the resistors' mismatch times the 4.5 µA through them dominated. At 1.41 µm wide, σ is 0.69 mV and the worst 2.15 mV.
