# Oxide stress of the switch's gate kick

The first gate drive of `in_blank` coupled `blank_n` onto MK's gate (`kick`) through a 50 fF MIM capacitor, with 200 kΩ from `kick` to `vss`. It worked when `blank` fell, but a rise of `blank` with the supply up, as at a reset during operation, took `kick` to about −1.4 V while MH lifted MK's drain, the switch gate, to `vdd`. Nothing else held `kick` above ground, so it recovered through the resistor over tens of nanoseconds, and MK's gate-to-drain voltage stayed above the kit's 1.95 V for 24 to 28 ns at each rise. No bench had raised `blank` with the supply up (each had it high from the first instant or rising with the supply ramp), and the kit's ngspice models check no safe operating area for their 1.8 V devices.

## Bench

`blank_stress` starts from the operating point in operation, in the dark and under 50 µA of steady light, raises `blank` through the fixture's kit inverters, holds it for 100 ns and lowers it. Its post reads every 1.8 V MOS of `in_blank` from the cell's netlist and prints the largest gate-to-drain, gate-to-source and gate-to-body voltage of either copy of the cell at each edge, and the time after `blank` falls until the output stays within 2 mV in the dark. The row `blank_oxide` holds the largest to 1.95 V at every corner.

## Fix

MK's gate is now driven by a NOR of `blank` and `late`, where `late` is `blank_n` delayed by RK and CK. When `blank` falls, `kick` goes to `vdd` until `late` crosses the NOR's trip, and at every other time the NOR holds it at `vss`.

With RK at 200 kΩ the kick lasted about 8 ns at tt. Its falling edge then coupled through MK's gate-to-drain capacitance into the floating switch gate (−4 mV), and that charge went through the switch's gate capacitance into the TIA, a dip of 10 mV at 8.5 ns, which moved the release to 2 mV from 5.2 to 9.1 ns in the dark at tt. With RK at 100 kΩ the kick ends about 4 ns after `blank` falls at tt (3 to 6 ns over the corners), once the switch gate is within a few millivolts of `vss` and while the TIA is still returning the switch's own charge, so the dip merges with that recovery. A 4 µm MK instead of 6 µm gave releases 0.02 to 0.18 ns shorter at the five corners where it was run, but a slower pull-down, and was not taken.

## Figures

From `signoff sim signoff/rxfe.toml blank_stress --corner X` on the channel's schematics with the core's C-only extraction, before and after the fix. The largest voltage is the worse of dark and 50 µA.

| Corner | Largest before | Device and edge | Largest after | Device and edge | Release in the dark, before | after |
|---|---|---|---|---|---|---|
| tt | 2.68 V | MK gate to drain, rise | 1.85 V | MNI gate to source, fall | 5.2 ns | 5.2 ns |
| ss_cold | 2.59 V | MK gate to drain, rise | 1.76 V | MK gate to drain, fall | 4.6 ns | 6.6 ns |
| ss_hot | 2.61 V | MK gate to drain, rise | 1.75 V | MPI gate to source, rise | 6.0 ns | 7.0 ns |
| ff_cold | 2.69 V | MK gate to drain, rise | 1.94 V | MK gate to drain, fall | 4.3 ns | 3.8 ns |
| ff_hot | 2.72 V | MK gate to drain, rise | 1.93 V | MNI gate to source, fall | 6.4 ns | 5.1 ns |
| ss_hot_rlow | 2.37 V | MK gate to drain, rise | 1.76 V | MK gate to drain, fall | 5.3 ns | 4.5 ns |

What is left above the supply is the edges' own overshoot. At ff_cold `blank` itself overshoots to 1.94 V at the start of its fall, as the kit inverter's input edge couples through to its output, and `kick` dips 50 mV below `vss` through MNK's gate-to-drain capacitance while the switch gate is still near `vdd`. At the crossings (`python3 benches/crossings.py blank_stress`, once, outside CI) the largest is 1.94 V at ff, 1.89 V, −40 C with the passives high, where the first gate drive gave 2.94 V (the same command before the fix), and 1.75 to 1.76 V at the other three crossings.

A copy of `blank_stress` run once outside CI, at tt, ff_cold and ss_cold, ramped the supply and `iref` up over 1 µs with `blank` high and 50 µA of light, lowered `blank` at 1.5 µs and powered down over 1 µs from 2 µs. No thin oxide of either copy of the cell saw more than the supply during either ramp (1.80, 1.89 and 1.71 V, on MPL's gate to body and MH's gate to drain), and the fall of `blank` gave 1.84, 1.93 and 1.75 V, as in `blank_stress`. That copy is not kept as a bench.

The release is longer at ss_cold and ss_hot, where the kick ends after the TIA has recovered and its small dip is the last excursion past 2 mV, but stays under 7 ns against two clock cycles (25.7 ns). MK's gate sits at `vss` in operation either way, so the small-signal rows do not move. In the sign-off run of commit c6dca898b1 (`.ci/run` on a clean clone) every row without mismatch samples matches the run of commit b0caaf4203 to the printed digits or nearly (699.4 against 699.5 MHz at ss_hot, 0.1725 µA of noise at ss_hot_rlow in both). The four new devices shift the fixed-seed mismatch draws of the devices netlisted after them, so the sampled rows now have other samples, with the offset after trim at 3.58 mV at worst against 3.91 mV, and every row still met.
