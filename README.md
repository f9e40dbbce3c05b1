# koslinkfrontend

koslinkfrontend is the receive front end of a 622.08 Mb/s optical link on SKY130, running from one 1.8 V supply. It turns the photocurrent of an external photodiode into a differential voltage for the clock-and-data-recovery (CDR) block, DC-coupled from input to output. An inverter-based shunt-feedback TIA and its matched dummy feed a split Cherry-Hooper amplifier, whose Gm stage and feedback TIA stage sit side by side between the rails, so the chain keeps working at 1.71 V when slow and cold. A common-mode loop holds the TIA stage's output common mode at its input's, so no DC current flows in its feedback resistors. A signed 4-bit offset DAC at the two TIA inputs is set once after reset by a successive-approximation search that reads the output through a StrongARM latch.

```
 pd ──┬┬────────────► tia (main) ──tia_out──┐
      ││                                    ├─► ch_core ──yp/yn──► obuf ──outp/outn──┬──► CDR (50 fF each)
      │└◄── dc_cancel (off while blank) ◄───┼────────────────────────────────────────┤
 offset_dac ────────► tia (dummy) ─dummy_out┘     ▲   │ xcm, ycm          │          ▼
  ▲  each cell steers its current               cmfb ◄── cmfb_ota ◄──┘           sa_latch ──cmp──┐
  │  to the main or the dummy input                                                              │
  └──── code[3:0], half ◄───────────────── trim_sar ◄────────────────────────────────────────────┘
                                            └── strobe ─► sa_latch,  blank ─► dc_cancel, photodiode
 bias: constant-gm cell ─► Gm, TIA-stage and buffer tails;  iref ─► OTA tail, DAC and dc_cancel
```

The leaf cells are xschem schematics in `xschem/`, the channel is `spice/rxfe.spice`, the search is `rtl/trim_sar.sv`, and the benches are plain ngspice decks in `benches/`. The design review, with the test or run that covers each finding, and the design notes are under `doc/`.

## Ports

| Port | Direction | Function |
|---|---|---|
| `pd` | input | photodiode anode and pad; the photocurrent flows into the pin |
| `outp`, `outn` | output | differential output to the CDR, common mode 0.85 to 1.2 V |
| `iref` | input | 10 uA from the chip's bias generator, flowing into the pin |
| `code[3:0]`, `half` | input | offset DAC code and the half-step cell, from `trim_sar` |
| `strobe` | input | latch clock; the latch resets while it is low |
| `cmp` | output | latch decision, 1 when `outp` was above `outn` at the rising edge of `strobe` |
| `blank` | input | from `trim_sar`; while high, the average-photocurrent loop is held with its sink off |
| `vdd`, `vss` | supply | 1.8 V (1.71 to 1.89 V) and ground |

`trim_sar` adds `clk` (77.76 MHz, the CDR's 622.08 MHz reference divided by 8), `rst_n`, `blank` and `done`. `rst_n` must rise only once both the supply and `iref` have settled, because the search runs once and a search made without `iref` keeps a wrong code until the next reset. `blank` is high from reset until the search ends, and the photodiode must stay dark while it is high.

Light adds current in one direction only, so with the offset trimmed to zero in the dark the ones would sit about 90 mV above the zeros and a CDR slicing at zero differential would read every bit as a one. The average-photocurrent loop `dc_cancel` integrates the output and sinks the average from `pd`, which centres the eye on zero and sets the channel's low cutoff near 150 kHz. It is held off while `blank` is high, so the search sees the dark offset alone.

## Results

Every figure below is from the schematic (no layout is extracted yet) and comes from the sign-off run of `.ci/run` on a clean clone on 2026-12-21, `signoff run signoff/rxfe.toml` (its `spec/table.md` and `spec/values.csv`). Typical is tt, 1.8 V, 27 C. Rows with mismatch give the worst of 12 fixed-seed samples at each of the five corners.

| Figure | Specification | At tt | Worst, corner |
|---|---|---|---|
| Transimpedance at 1 MHz | at least 66 dBOhm | 71.6 dBOhm | 69.7 dBOhm, ff_hot |
| -3 dB bandwidth | at least 400 MHz | 1003 MHz | 838 MHz, ss_hot |
| Peaking | at most 1 dB | 0.002 dB | 0.30 dB, ss_cold |
| Input noise, 1 kHz to 500 MHz (.noise) | at most 1 uA rms | 0.119 uA | 0.138 uA, ff_hot |
| Deterministic jitter, two PRBS7 periods | at most 0.2 UI | 0.004 UI | 0.010 UI, ss_cold |
| Bit errors, whole channel with the trim acting | 0 | 0 | 0 at every corner |
| Eye opening at the mean level | | 73.6 mV | |
| CMFB loop phase margin | at least 60 deg | 73.7 deg (25.6 MHz) | 71.7 deg, ss_cold |
| TIA loop phase margin | at least 60 deg | 78.8 deg | 71.3 deg, ss_cold |
| Cherry-Hooper loop phase margin | at least 60 deg | 79.0 deg | 77.9 deg, ss_cold |
| Settling after a 1 us supply ramp | at most 1000 ns | 9.5 ns | 15.5 ns, ss_hot |
| Offset after trim, 12 samples | at most 12 mV | 4.4 mV | 6.8 mV, ff_hot |
| DAC step at the output, 12 samples | at most 8 mV | 4.5 mV | 5.2 mV, ss_hot |
| Untrimmed offset, mean and 3 sigma of 12 samples (reported) | | -26.2 to +26.6 mV | -26.4 to +26.8 mV, ss_hot |
| Power | at most 20 mW at typical | 7.82 mW | |
| Transimpedance drop 100 mV below the supply | at most 1 dB | 0.16 dB | 0.39 dB, ss_cold |
| Offset after trim in the link bench | at most 12 mV | 1.05 mV | 1.22 mV, ss_hot |
| Latch offset sigma, 12 samples | at most 2 mV | 1.42 mV | 1.51 mV, ff_hot |
| Smallest tail after a 1 ms ramp, of typical | at least 50% | 100% | 69%, ss_cold |
| Offset after trim with `iref` late | at most 12 mV | 1.05 mV | 1.22 mV, ss_hot |
| Bit errors sliced at zero differential | 0 | 126 | 126, tt (open) |

The last six rows are the project's own, from the design review. The rows for the real-number model, the trim logic's bench, reset test and flow have no bench yet and stand on the pending list, with the bit errors at zero differential and the buffer's output common mode at the fast corners (1.31 V at ff_hot, above the 1.2 V of the CDR input range).

CPU time of one run of each bench at tt, from `signoff sim signoff/rxfe.toml BENCH --corner tt --samples 0` on an 8-core machine: `ac` 2 s, `noise` 2 s, `loops` 3 s, `light` 1.5 s, `acquire` 12 s, `startup` 5 s, `startup_slow` 3 s, `power` 2 s, `dac` 3 s, `trim` 12 s, `trim_late` 26 s, `latch` 10 s and `link` 88 s. Each is within the planned figure for its bench.

## Building and testing

The project needs `signoff`, the sign-off command, on the PATH, with ngspice, xschem, Icarus Verilog, Magic and the SKY130 kit under `$PDK_ROOT`, and Python 3 with NumPy and pytest. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which CI prints.

The whole channel at typical (power-up, trim search and two PRBS7 periods), printing its figures:

```
make sim
```

Everything CI runs (netlists, the measurement code's tests, and `signoff run signoff/rxfe.toml` at every corner, with the mismatch samples and the planted fault):

```
make check
```

The Cherry-Hooper core is drawn by `layout/ch_core.tcl`, which `make layout` runs in Magic to write `build/layout/ch_core.gds`. `make signoff-core` checks the drawn core alone (`signoff run signoff/ch_core.toml`: DRC, LVS, extraction and its loop margin at every corner, about 10 s), and `make layout-image` redraws `doc/img/ch_core_layout.png` with KLayout's Python module (`$PYTHON_EXE`).

`make netlists` writes every leaf's simulation netlist (with its estimated wire capacitance) to `build/sim/` and its LVS netlist to `build/lvs/`. The PRBS7 photocurrent in `tests/cases/` is generated by `tests/cases/make_prbs7.py`, and `make cases` checks that the committed copy is current.

`.ci/run` took 330 s of wall time on an 8-core machine, with an empty HOME on a clean clone (2026-12-21), of which the specification check of the sign-off run took 320 s.
