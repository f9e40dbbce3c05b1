# Input blanking

The channel blanks its own input while `blank` is high, so the trim search sees the dark offset whatever light reaches the photodiode at power-up. `in_blank` sits between the `pd` pad and the main TIA's input `tia_in`. In operation a wide PMOS switch joins the two. While `blank` is high the switch is open and a second, small PMOS steers the pad into a dump node held near the TIA's trip point by a replica inverter. The offset DAC and the average loop's sink stay on `tia_in`, so the search still sees every DAC step, and the TIA's feedback resistor returns to `tia_in` as before.

The dummy TIA gets a second `in_blank` with `blank` tied to `vss`, between `dummy_in` and the photodiode replica. It is always on, so the dummy sees the same switch resistance, well and junction capacitance as the main TIA.

## Ports

| Port | Direction | Function |
|---|---|---|
| `pad` | inout | the `pd` pad, with the photodiode |
| `tia` | inout | the TIA's input, where the DAC and the average loop's sink also connect |
| `blank` | input | high: switch open, pad to the dump node |
| `vdd`, `vss` | supply | |

`rxfe_open` brings `tia_in` out as its last port, so `rxfe` ties the TIA's `fb` to it and `loops` opens the TIA loop at the TIA's input rather than at the pad.

## Design

| Part | Devices | Size | Why |
|---|---|---|---|
| Series switch | MS, `pfet_01v8_lvt` | W = 200, L = 0.35 µm, 40 fingers | 42 Ω at tt, 66 Ω at ss_cold |
| Switch well | MS's own n-well on `pad`, DW | 27.3 × 5.4 µm | no body effect, and no source junction |
| Gate resistor | RG, `res_high_po_0p35` | 200 kΩ | the gate follows the channel above about 1 MHz |
| Gate kick | MK, `nfet_01v8` | W = 6 µm | pulls the gate to `vss` within 2 ns of `blank` falling |
| Kick one-shot | NOR of `blank` and `late` (MPK, MPL, MNK, MNL), with RK and CK | 100 kΩ, about 50 fF | drives MK's gate from `vss` to `vdd` for 3 to 6 ns after `blank` falls |
| Gate hold | MH, `pfet_01v8` | W = 1 µm | holds the gate at `vdd` while `blank` is high |
| Dump switch | MD, `pfet_01v8_lvt` | W = 12, L = 0.35 µm | 1.6 kΩ at ss_cold, pad on its shared drains |
| Dump replica | MRP, MRN, header MRH | a quarter of the TIA's inverter, 250 µA | `dump` sits near the TIA's trip point |
| Inverter | MPI, MNI | | makes `blank_n` inside the cell |

The pad sits at the TIA's trip point, 0.94 V at ss_cold to 1.13 V at ff_hot. An NMOS with its gate at `vdd` has almost no overdrive there once its body effect is counted (3.7 kΩ for 10 µm at ss_hot), so the switch is a PMOS with its gate at `vss`. Its n-well is tied to `pad`, which takes out the body effect and removes the source junction. The drain junction then lies between `pad` and `tia`, where it bypasses the switch rather than loading either node. The well's junction to the substrate, 146 µm² and 65 µm of edge, is modelled with the kit's n-well diode (`diode_pd2nw`). It is left out of the LVS netlist like the wire capacitances.

With its gate tied to a driven node, MS's gate capacitance (0.56 pF at W = 200 µm) would load `pad` and `tia` directly. A 40 µm switch driven that way already lost 39 to 47% of bandwidth. So the gate is fed through 200 kΩ and floats at signal frequencies, where its capacitance only couples `pad` to `tia`. A larger resistor adds more of its own capacitance than it saves in noise (1 MΩ cost another 1.7% of bandwidth and 0.5% of noise at ss_hot), and 100 kΩ adds its noise current.

A 200 kΩ gate is slow (150 ns), so two devices drive it at the edges. When `blank` falls, a one-shot raises MK's gate (`kick`) to `vdd`, and MK pulls the switch gate to `vss` in about 2 ns. The one-shot is a NOR of `blank` and `late`, a copy of `blank_n` delayed by RK and CK, so `kick` stays high until `late` crosses the NOR's trip 3 to 6 ns later, when the switch gate is within a few millivolts of `vss`. Every node of the gate drive swings between the rails, so a rise or fall of `blank` with the supply up puts at most the supply and the edges' overshoot across any thin oxide of the cell, 1.94 V at ff_cold against the row `blank_oxide`'s 1.95 V (design note on the oxide stress of the gate kick). While `blank` is high, MH holds the gate at `vdd`, so the gate's coupling from pad to tia is shorted to a supply during the search.

The dump node has to sit close to the TIA's input, because the pad's 300 fF returns its charge to the TIA when the switch closes again. A replica inverter with its input and output tied, a quarter of the TIA's devices, sits at the same trip point at every corner. It is switched on by its PMOS header only while `blank` is high, so in operation `dump` falls towards `vss` and MD stays firmly off. With 10 µA of light the pad sits about 17 mV below `tia_in` at tt just before the switch closes, about 5 fC on 310 fF.

## Bandwidth and noise

From `signoff sim signoff/rxfe.toml ac --corner X` and `noise` on the channel's schematics with the core's C-only extraction, before the switch (the parent commit) and with it. The noise figure is the worse of dark and 10 µA.

| Corner | Bandwidth before | with | Change | Noise before | with | Change | Dark noise change |
|---|---|---|---|---|---|---|---|
| tt | 963 MHz | 843 MHz | −12.4% | 0.1389 µA | 0.1435 µA | +3.3% | +4.5% |
| ss_cold | 917 MHz | 798 MHz | −12.9% | 0.1268 µA | 0.1325 µA | +4.5% | +6.4% |
| ss_hot | 801 MHz | 699 MHz | −12.7% | 0.1448 µA | 0.1520 µA | +5.0% | +6.3% |
| ff_cold | 1162 MHz | 1022 MHz | −12.1% | 0.1329 µA | 0.1358 µA | +2.1% | +3.1% |
| ff_hot | 918 MHz | 799 MHz | −12.9% | 0.1499 µA | 0.1543 µA | +2.9% | +3.4% |
| ss_hot_rlow | 1013 MHz | 877 MHz | −13.4% | 0.1661 µA | 0.1725 µA | +3.9% | +4.9% |

The transimpedance at 1 MHz moves by less than 0.01 dB. Peaking falls from 0.38 to 0.05 dB at ss_cold and from 0.18 to 0 dB at ss_hot_rlow. Every specification row keeps wide margins (699 MHz against 400 MHz, 0.173 µA against 1 µA), but the switch does not meet its own target of 5% of bandwidth (see below). Noise stays within 5% on the figure the specification judges, with ss_hot at 4.99%, while the dark noise alone rises by up to 6.4%.

About 1.3 to 1.7% of the bandwidth and 0.2 to 0.4% of the noise come from the two new 10 fF wire caps (`tia_in` and the dummy's pad). Of the switch's own noise, MS's channel in the main cell and in the dummy copy give about 1.1% and 1.3% at ss_hot (with W = 140 µm), and each RG about 0.2%.

The dummy's copy keeps the two TIAs matched for supply noise. Supply to differential output at tt (AC on `vdd`, the `ac` deck with its source moved) is −52.7, −37.1, −24.2 and −26.7 dB at 1 MHz, 100 MHz, 500 MHz and 1 GHz with the copy, against −52.7, −37.0, −23.1 and −23.7 dB before the switch. Without the copy it is −40.8, −22.2, −8.8 and −7.1 dB. The copy costs about 1.4% of bandwidth and 1% of noise, which we accept.

## Release at `done`

When `blank` falls the switch closes within 2 ns. The gate's fall injects about 1 pC (0.56 pF swinging 1.8 V) into `pad` and `tia_in`, which the TIA returns within 3 ns while its output is driven to the rail. The table is read from `link_out.txt` of `signoff sim signoff/rxfe.toml link --corner X` (schematic, core extracted), where 10 µA of light is present at `done` and the output steps to the light's level. Recovery is the last time after `done` at which the output is more than 2 mV (1 mV) from its value 50 ns after `done`. In 50 ns the average loop moves the output by less than 1 mV.

| Corner | Before `done` | Lowest, time | At 5 ns | At 10 ns | At 50 ns | Within 2 mV | Within 1 mV |
|---|---|---|---|---|---|---|---|
| tt | 1.7 mV | −402 mV, 1.1 ns | 34.3 mV | 47.2 mV | 48.3 mV | 6.4 ns | 10.7 ns |
| ss_cold | 2.2 mV | −288 mV, 1.5 ns | 46.6 mV | 48.7 mV | 50.4 mV | 8.1 ns | 16.2 ns |
| ss_hot | 2.0 mV | −417 mV, 1.2 ns | 49.2 mV | 54.1 mV | 55.3 mV | 7.2 ns | 11.8 ns |
| ff_cold | 1.5 mV | −362 mV, 1.0 ns | 38.9 mV | 40.1 mV | 41.2 mV | 5.4 ns | 10.4 ns |
| ff_hot | 1.0 mV | −472 mV, 0.7 ns | 37.9 mV | 39.8 mV | 40.4 mV | 5.4 ns | 7.4 ns |
| ss_hot_rlow | 1.2 mV | −414 mV, 0.9 ns | 32.8 mV | 32.9 mV | 33.3 mV | 4.6 ns | 5.9 ns |

Every corner recovers within 8.1 ns to 2 mV and within 16.2 ns to 1 mV, inside two clock cycles (25.7 ns). The negative spike lasts about 3 ns, and the average loop integrates it to nothing measurable. The kick ends about 4 ns after `done` (6 ns at ss_cold), and the dip that its end couples into the TIA sets the 2 mV figure at ss_cold.

## Trim under light

`trim_light` runs the search from the operating point with PRBS7 of 0 to 20 µA at the photodiode from the release of reset to the end of the run, and prints the output in the search's last cycle before `done`. The project's row `light_search_offset` holds it to 12 mV at every corner. `link` now has its 10 µA mean from the start of the supply ramp, and a fixed +15 mV offset comes from 3.3 µA drawn out of `dummy_in`, behind the switch. `trim_late` puts its −15 mV with 3.2 µA into `dummy_in`.

| Corner | `trim_light` code | `trim_light` offset | Ripple in the last cycle, peak to peak | `link` before the search | `link` code | `link` offset | `link` bit errors, eye, jitter |
|---|---|---|---|---|---|---|---|
| tt | 7 | 0.53 mV | 20.9 mV | +14.2 mV | 10 | 1.70 mV | 0, 92.8 mV, 0.009 UI |
| ss_cold | 7 | 0.44 mV | 22.6 mV | +14.9 mV | 10 | 2.17 mV | 0, 96.3 mV, 0.009 UI |
| ss_hot | 7 | −0.04 mV | 24.6 mV | +16.3 mV | 10 | 1.96 mV | 0, 106.0 mV, 0.009 UI |
| ff_cold | 7 | 0.65 mV | 16.1 mV | +12.1 mV | 10 | 1.47 mV | 0, 78.7 mV, 0.007 UI |
| ff_hot | 7 | 0.29 mV | 16.5 mV | +11.8 mV | 10 | 1.00 mV | 0, 78.3 mV, 0.012 UI |
| ss_hot_rlow | 7 | 0.17 mV | 16.2 mV | +9.8 mV | 10 | 1.17 mV | 0, 63.9 mV, 0.004 UI |

The search ends at the dark code 7 under light at every corner. In `link` the search ends at code 10 at every corner, the code the +15 mV offset calls for in the dark. The ripple comes from the pad's swing in the dump (about 25 mV peak to peak at 20 µA), coupled to `tia_in` through MS's drain junction. It is PRBS noise on the latch's input and averages out over the search.

## Other effects

`trim_late` starts from −11.3 mV (ss_hot_rlow) to −18.8 mV (ss_hot), −16.4 mV at tt, and ends at code 4 within 0.9 to 1.5 mV at every corner. `loops` gives a TIA loop margin of 73.7° (ss_cold) to 85.8° (ff_hot) in operation, and the dummy's 72.6° (ss_hot_rlow) to 84.3° (ff_hot). While `blank` is high the TIA sees no pad capacitance, and its margin is then 64.4° at ss_cold, 65.2° at ss_hot_rlow and 71 to 79° at the other corners (`loops` with `blank` high, outside CI).

The start-up settling in `startup` rises from 10.5 ns to 36 to 101 ns over the corners, against 1000 ns. The dummy copy's gate, held at `vss` through RG alone, is lifted by coupling during the supply ramp and returns with RG's 150 ns time constant. The search waits 1.23 µs, so it never sees this.

`latch` now ramps its current into `tia_in`, because the switch blanks the pad while `blank` is high.

## Attempts at 5% of bandwidth

The trials below were made on copies of the `ac` and `noise` decks with the cell edited in place, at the corners given, some with an earlier dump and gate drive that change the figures by a few tenths of a percent. The changes are against the same decks before the switch.

| Trial | Bandwidth | Noise |
|---|---|---|
| MS W = 40 µm, gate on `blank`, n-well on `vdd`, six corners | −39 to −47% | +8 to +18% |
| the same, gate through 200 kΩ, six corners | −27 to −38% | +5 to +12% |
| gate through 200 kΩ, n-well on `pad`, W = 60 µm, tt, ss_cold, ss_hot, ff_hot | −18.4 to −20.6% | +3.9 to +6.5% |
| the same, W = 140 µm, the same four corners | −12.5 to −13.2% | +2.9 to +4.7% |
| the same, W = 200 µm (the design), six corners | −12.1 to −13.4% | +2.1 to +5.0% |
| the same, W = 300 µm, four corners | −12.4 to −12.8% | +3.1 to +5.2% |
| an ideal 50 Ω resistor in place of the switch, no capacitance, tt, ss_cold, ff_hot | −3.1 to −4.8% beyond the wiring's | +0.9% beyond the wiring's |

With the TIA's feedback at `tia_in`, the switch's resistance adds directly to the TIA's input impedance, which the pad's 300 fF sees, so about 45 Ω with no capacitance at all is the most the target allows. The PMOS reaches 42 to 66 Ω only at widths whose well and junctions add about 30 fF. The bandwidth is flat from 140 to 300 µm, where the capacitance a wider switch adds equals the resistance it saves.

A switch inside the TIA's loop, with the feedback resistor returning to the pad and the switch in series with the TIA's gate, cost only −1.3 to −3.1% of bandwidth and +2.3 to +4.1% of noise at W = 100 µm. It was not built, because the TIA then has no DC feedback while `blank` is high. Two more switches would be needed, and the one in series with the feedback resistor would have to stay below 30 Ω to hold the transimpedance within 1%. The target stays open in the pending list with the best figure, −13.4% at ss_hot_rlow.

## Failures on the way

The first cut left the gate to discharge through RG alone after a short kick, from about 0.27 V. Its 76 ns tail injected about 1.4 µA through the gate capacitance, and the output in `link` crept up by 8 mV over 200 ns after `done`. A longer kick and a wider MK take the gate to `vss` in 2 ns.

The replica was first switched by an NMOS footer. In operation its PMOS then pulled `dump` to within 0.05 V of `vdd`, and MD, with its gate at `vdd`, leaked 12.5 nA into the pad at ss_hot. The PMOS header lets `dump` fall instead.

The first `trim_light` deck had its light on at the operating point, where the search's outputs are not yet set. The average loop's capacitor then started charged and drained for about 1 µs, and at ss_hot the output before the search read −14 mV instead of −2.8 mV and the search ended at code 6. The light now starts at the release of reset, with `blank` already high.
