# koslinkfrontend

koslinkfrontend is the receive front end of a 622.08 Mb/s optical link on SKY130, running from one 1.8 V supply. It turns the photocurrent of an external photodiode into a differential voltage for the clock-and-data-recovery (CDR) block, DC-coupled from input to output. An inverter-based shunt-feedback TIA and its matched dummy feed a split Cherry-Hooper amplifier, whose Gm stage and feedback TIA stage sit side by side between the rails, so the chain keeps working at 1.71 V when slow and cold. A common-mode loop holds the TIA stage's output common mode at its input's, so no DC current flows in its feedback resistors. A signed 4-bit offset DAC at the two TIA inputs is set once after reset by a successive-approximation search that reads the output through a StrongARM latch.

```
 pd ── in_blank ──┬┬─────► tia (main) ──tia_out──┐
   (open, pad to  ││                             ├─► ch_core ──yp/yn──► obuf ──outp/outn──┬──► CDR (50 fF each)
    dump, while   │└◄── dc_cancel (off while blank) ◄──────────────────────────────────────┤
    blank)        │                              │     ▲   │ xcm, ycm          │          ▼
 offset_dac ──────┴───► tia (dummy) ─dummy_out───┘   cmfb ◄── cmfb_ota ◄──┘         sa_latch ──cmp──┐
  ▲  each cell steers its current to the main or the dummy input                                  │
  └──── code[3:0], half ◄───────────────── trim_sar ◄──────────────────────────────────────────────┘
                                            └── strobe ─► sa_latch,  blank ─► in_blank, dc_cancel
 bias: constant-gm cell ─► Gm, TIA-stage and buffer tails;  iref ─► OTA tail, DAC and dc_cancel
```

The leaf cells are xschem schematics in `xschem/`, the channel is `spice/rxfe.spice`, the search is `rtl/trim_sar.sv` with its testbenches in `rtl/tb/`, the benches are plain ngspice decks in `benches/`, and the real-number model, its fit and its own testbenches are in `model/`. The design review, with the test or run that covers each finding, and the design notes are under `doc/`.

## Ports

| Port | Direction | Function |
|---|---|---|
| `pd` | input | photodiode anode and pad; the photocurrent flows into the pin |
| `outp`, `outn` | output | differential output to the CDR, common mode 0.85 to 1.35 V (it follows the supply through the buffer's PMOS diodes) |
| `iref` | input | 10 uA from the chip's bias generator, flowing into the pin |
| `code[3:0]`, `half` | input | offset DAC code and the half-step cell, from `trim_sar` |
| `strobe` | input | latch clock; the latch resets while it is low |
| `cmp` | output | latch decision, 1 when `outp` was above `outn` at the rising edge of `strobe` |
| `blank` | input | from `trim_sar`; while high, the input switch steers the photocurrent from the pad to a dump node, and the average-photocurrent loop is held with its sink off |
| `vdd`, `vss` | supply | 1.8 V (1.71 to 1.89 V) and ground |

`trim_sar` adds `clk` (77.76 MHz, the CDR's 622.08 MHz reference divided by 8), `rst_n`, `blank` and `done`. `rst_n` must rise only once both the supply and `iref` have settled, because the search runs once and a search made without `iref` keeps a wrong code until the next reset. `blank` is high from reset until the search ends. While it is high the input switch `in_blank` steers the pad's current to a dump node, so light present at power-up does not move the search.

Light adds current in one direction only, so with the offset trimmed to zero in the dark the ones would sit about 90 mV above the zeros and a CDR slicing at zero differential would read every bit as a one. The average-photocurrent loop `dc_cancel` integrates the output and sinks the average from `pd`, which centres the eye on zero and sets the channel's low cutoff near 150 kHz. It is held off while `blank` is high, when the input switch blanks the pad too, so the search sees the dark offset alone.

## Results

The Cherry-Hooper core is drawn by `layout/ch_core.tcl`, and every transistor-level figure below comes from the channel with that core put back as its C-only extraction (with 44 fF of the Gm pair's p-well junction that the extraction leaves out), while the other blocks, the input switch among them, run from their schematics with estimated wire loads. The figures come from `.ci/run` on a clean clone of commit c6dca898b1 with an empty HOME on 2026-12-23 (`signoff run signoff/rxfe.toml`, its `spec/values.csv`), which ended SIGNOFF PASS with all 48 rows met and its seven planted faults caught, and SIGNOFF PASS for the drawn core. Typical is tt, 1.8 V, 27 C. The worst is taken over the five corners of the specification and the project's own corner `ss_hot_rlow` (ss, 1.71 V, 85 C, poly and MIM low). Rows with mismatch give the worst of 12 fixed-seed samples at each of the five corners. The datasheet's generated table gives every row with its limit, worst figure, corner and source.

| Figure | Specification | At tt | Worst, corner |
|---|---|---|---|
| Transimpedance at 1 MHz | at least 66 dBOhm | 73.6 dBOhm | 70.3 dBOhm, ss_hot_rlow |
| -3 dB bandwidth | at least 400 MHz | 843 MHz | 699 MHz, ss_hot |
| Peaking | at most 1 dB | 0.00 dB | 0.05 dB in the dark, ss_cold. Under 10 to 50 uA of light, the average loop's rise near 0.7 MHz (1.1 to 2.3 dB at tt) fails the 1 dB. |
| Input noise, 1 kHz to 500 MHz (.noise, worse of dark and 10 uA of light) | at most 1 uA rms | 0.143 uA | 0.173 uA, ss_hot_rlow |
| Deterministic jitter at zero differential, two PRBS7 periods | at most 0.2 UI | 0.009 UI | 0.012 UI, ff_hot |
| Bit errors at zero differential, whole channel with the trim, the input switch and the average loop acting | 0 | 0 | 0 at every corner |
| CMFB loop phase margin | at least 60 deg | 73.8 deg | 72.8 deg, ss_cold |
| TIA loop phase margin | at least 60 deg | 80.0 deg | 73.7 deg, ss_cold |
| Cherry-Hooper loop phase margin | at least 60 deg | 82.2 deg | 81.8 deg, ss_hot |
| Settling after a 1 us supply ramp | at most 1000 ns | 88.5 ns | 100.5 ns, ss_hot |
| Offset after trim, 12 samples | at most 12 mV | | 3.6 mV with `blank` high, ss_hot. In the dark with `blank` low, the output moves by up to 7.7 mV at ff_hot and reaches, in some samples exceeds, the 12 mV. |
| DAC step at the output, 12 samples | at most 8 mV | | 6.7 mV, ss_hot |
| Untrimmed offset, mean and 3 sigma of 12 samples (reported) | | -31.9 to +28.2 mV | -32.0 mV, ff_cold |
| Power | at most 20 mW at typical | 7.91 mW | |

The project's own rows:

| Figure | Limit | At tt | Worst, corner |
|---|---|---|---|
| Transimpedance drop 100 mV below the supply | at most 1 dB | 0.21 dB | 0.46 dB, ss_cold |
| Smallest saturation margin in the signal path | at least 50 mV | 134 mV | 80 mV, ss_hot_rlow |
| Output common mode | 0.85 to 1.35 V | 1.14 V | 0.94 V, ss_cold; 1.31 V, ff_hot |
| Low cutoff with 10 uA of light | 100 to 250 kHz | 150 kHz | 114 kHz, ss_hot_rlow; 192 kHz, ff_cold |
| Average loop phase margin at 10 uA | at least 60 deg | 80.8 deg | 79.5 deg, ss_cold |
| Dummy TIA loop phase margin | at least 60 deg | 79.4 deg | 72.6 deg, ss_hot_rlow |
| Output mean under 10 uA of steady light, 12 samples | at most 12 mV | | 3.3 mV, ss_hot |
| Output mean under 50 uA, 100 mV below the supply | at most 2 mV | 0.71 mV | 0.98 mV, ss_hot |
| Acquisition after 20 us of dark, code one step off | at most 6 us | 3.7 us | 4.6 us, ss_hot_rlow |
| Searched code from the sample's best code, 12 samples | at most 1 code | 1 | 1 |
| Half-step cell's shift, share of the step | 0.4 to 0.6 | 0.481 | 0.479, ss_cold |
| Smallest DAC step, 12 samples | at least 1 mV | | 3.1 mV, ss_cold |
| Latch offset sigma in the channel, 12 samples | at most 2 mV | | 1.03 mV, ff_hot |
| Latch mean offset in the channel, 12 samples | within 1 mV | | 0.29 mV, ss_hot |
| Offset after trim in the link bench (+15 mV before trim, light on from power-up) | at most 12 mV | 1.70 mV | 2.17 mV, ss_cold |
| Offset after trim with PRBS7 of 20 uA peak to peak throughout the search | at most 12 mV | 0.53 mV | 0.65 mV, ff_cold |
| Offset after trim with `iref` late (-15 mV before trim) | at most 12 mV | 1.38 mV | 1.55 mV, ss_hot |
| Smallest tail after the 1 us ramp, of typical | at least 50% | 99.7% | 67.3%, ss_cold |
| End of the 1 us ramp against the operating point | at most 2 mV | 0.009 mV | 0.022 mV, ss_cold |
| Smallest tail after a 1 ms ramp, of typical | at least 50% | 99.7% | 67.3%, ss_cold |
| Largest voltage across a thin oxide of the input switch as `blank` rises and falls with the supply up | at most 1.95 V | 1.85 V | 1.94 V, ff_cold |

The drawn core alone (`signoff run signoff/ch_core.toml`) ends SIGNOFF PASS: no DRC error in either deck, an LVS match, 4384 um^2, and its TIA stage's loop margin on the extraction with its CMFB amplifier and the buffer as its load.

The figures of the real-number model `model/rxfe_model.sv` (model, fitted at each corner to the channel), the trim logic's testbenches (RTL in Icarus) and its flow (routed netlist in OpenROAD) come from the same run.

| Figure | Limit | Value |
|---|---|---|
| Model bandwidth against the transistors' own measure at the same corner | at most 10% | 0.33 to 1.81% |
| Model transimpedance against the transistors | within 0.5 dB | within 0.0001 dB |
| Model output noise to 10 GHz against `onoise_total` | within 10% | 0.65 to 0.82% |
| Model transimpedance at 1 MHz | at least 66 dBOhm | 70.3 dBOhm at ss_hot_rlow |
| Failed checks of the trim logic's testbench around the model, every clock edge checked | 0 of at least 749 cases | 0 of 749 |
| Unknown outputs of `trim_sar` after reset, 401 resets | 0 | 0 |
| Routing, DRC (router and the kit's KLayout deck), antenna, slew, capacitance and fanout violations of the routed `trim_sar` | 0 | 0 |
| Worst setup and hold slack, slow and fast corners with a 5% derate | at least 0 ns | 6.398 ns (slow) and 0.178 ns (fast) |
| Port slack with the budgets moved by the clock tree's latency | at least 0 ns | 6.503 ns setup, 0.334 ns hold |

The long eyes of the model, 32768 bits of PRBS7 and PRBS15 at every corner with the model's noise on, have no bit error (record of long eyes, `doc/eyes.md`).

## Open points

- The input switch costs 12 to 13% of the bandwidth over the corners against its own target of 5%, after six recorded designs (design note on input blanking). Its series resistance adds straight to the TIA's input impedance, which the pad's 300 fF sees. Every specification row holds, with 699 MHz at the worst corner.
- The average loop's input resistors and its integrator's pair put a pole near 1.6 MHz, so under 50 uA of light its margin falls to 68 deg, and under 10 to 50 uA the transimpedance rises by 1.1 to 2.3 dB near 0.7 MHz. Under light the channel therefore fails the specification's peaking of at most 1 dB. In the dark the loop's clamp lets the sink carry a few hundred nA (about 1.9 uA at ff_hot), which moves the dark output by up to 7.7 mV at ff_hot when `blank` falls, so the dark offset after the search fails the specification's 12 mV at ff_hot in some samples. The rows that would judge both are not built yet, and both stand on the pending list.
- The loop's integrator DC gain is 44 to 45 dB (38 dB at ff, 1.71 V, 85 C) against 46 dB, and it adds about 72 nA rms of input noise at tt against a budget of 30 nA (design note on the average loop).

## Building and testing

The project needs `signoff`, the sign-off command, on the PATH, with ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with its stock flow under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and Python 3 with NumPy and pytest (matplotlib only for the plots). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which CI prints.

The whole channel at typical (power-up, trim search and two PRBS7 periods), printing its figures:

```
make sim
```

Everything CI runs (netlists, the core's layout, the measurement code's tests, and `signoff run` on every configuration in `signoff/`: the channel at every corner with the mismatch samples, the model, the trim logic's testbenches and flow and the planted faults, and the drawn core with its own; then a check that the committed tt parameters of the model match the sign-off run's fit):

```
make check
```

The Cherry-Hooper core is drawn by `layout/ch_core.tcl`, which `make layout` runs in Magic to write `build/layout/ch_core.gds`. `make signoff-core` checks the drawn core alone (`signoff run signoff/ch_core.toml`: DRC, LVS, extraction and its loop margin at every corner, about 10 s), and `make layout-image` redraws `doc/img/ch_core_layout.png` with KLayout's Python module (`$PYTHON_EXE`).

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges, outside CI.

The model's parameters come from the `model` bench at each corner (`signoff sim signoff/rxfe.toml model --corner tt`). `make eye` fits the model at every corner, runs PRBS7 and PRBS15 through it with the trim search and the average loop acting, and rewrites the record of long eyes, `doc/eyes.md` (about 80 s). `make model-eye-plot` then draws `doc/img/model_eye.png`. `make model-params` remakes `tests/cases/model_params_tt.txt`, the tt parameters that the trim logic's testbench reads, and must be run after a change to the channel. `make model-params-check`, the last step of `make check`, fails when that file differs from the fit of the sign-off run.

`make logic` runs the trim logic's testbench around the model and its reset test in Icarus (about 90 s), and `make flow` takes `trim_sar` through the stock OpenROAD flow into `build/flow` and times it at the slow and fast corners (about 100 s).

The datasheet's plots and its figure table are made from a sign-off run of the channel. `make plots` (or `make plots RUN=build/signoff/NAME` for another run folder) draws the transimpedance at each corner, the input noise density, the DAC staircase and the link eye into `doc/img/` with matplotlib, which the rest of the project does not need. `python3 doc/datasheet_table.py build/signoff/rxfe build/signoff/ch_core --replace FILE` writes the table of every row, with its worst figure, corner, source and status, followed by each bench's run times, between the `<!-- figures:begin -->` and `<!-- figures:end -->` lines of a markdown file, and likewise the offset before trim (`offset`), the model at each corner (`model`) and the trim logic (`logic`) where the file has their markers. Each run is named by the commit checked out and the day of its report. Both read the run's `report.json`, `spec/values.csv` and the files that the benches write in their run folders (`zt_curve.txt` from `ac`, `noise_density.txt` from `noise`).

`make netlists` writes every leaf's simulation netlist (with its estimated wire capacitance) to `build/sim/` and its LVS netlist to `build/lvs/`. The PRBS7 photocurrent in `tests/cases/` is generated by `tests/cases/make_prbs7.py`, and `make cases` checks that the committed copy is current.

`.ci/run` took about 61 minutes of wall time on an 8-core machine with an empty HOME on a clean clone of commit c6dca898b1. The channel's specification check took 3413 s of it and its seven faults 218 s. An earlier run of commit b0caaf4203 on another 8-core machine took 24 minutes. Its single runs were two to three times shorter, while on one machine the `trim` bench at tt takes the same time with the input switch's earlier gate drive as with the present one (57 and 58 s). The longest bench is `link`, several minutes a run with the core extracted, because the extracted core has one device a finger.
