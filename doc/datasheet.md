# koslinkfrontend: 622.08 Mb/s optical receive front end

koslinkfrontend turns the photocurrent of an external photodiode into a differential voltage for a clock-and-data-recovery (CDR) block. It runs from one 1.8 V supply on SKY130 and is DC-coupled from input to output. An inverter-based shunt-feedback TIA and its matched dummy feed a split Cherry-Hooper amplifier with its own common-mode loop, and a diode-loaded buffer drives the CDR's 50 fF inputs. After reset a successive-approximation search (`trim_sar`) sets a signed 4-bit offset DAC at the two TIA inputs through a StrongARM latch. While it searches, a switch at the input steers the photocurrent away from the TIA, so light present at power-up does not move the result. In operation a slow loop sinks the average photocurrent, so the eye is centred on zero differential, where the CDR slices.

![Cherry-Hooper core as drawn](img/ch_core_layout.png)

The Cherry-Hooper core above is drawn by `layout/ch_core.tcl` with the kit's device generators (4384 um^2). Both pairs are common-centroid with dummy fingers, the loads are interdigitated and the resistors are matched strips with dummy ends.

## Ports

| Port | Direction | Function |
|---|---|---|
| `pd` | input | photodiode anode and pad, the photocurrent flows into the pin |
| `outp`, `outn` | output | differential output to the CDR, common mode 0.85 to 1.35 V |
| `iref` | input | 10 uA from the chip's bias generator, flowing into the pin |
| `code[3:0]`, `half` | input | offset DAC code and the half-step cell, from `trim_sar` |
| `strobe` | input | latch clock, the latch resets while it is low |
| `cmp` | output | latch decision, 1 when `outp` was above `outn` at the rising edge of `strobe` |
| `blank` | input | from `trim_sar`; while high, the input switch steers the photocurrent from the pad to a dump node, and the average-photocurrent loop is held with its sink off |
| `vdd`, `vss` | supply | 1.8 V (1.71 to 1.89 V) and ground |

`trim_sar` (`rtl/trim_sar.sv`) adds these ports.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | 77.76 MHz, the CDR's 622.08 MHz reference divided by 8 |
| `rst_n` | input | asynchronous reset, released once the supply and `iref` have settled |
| `cmp` | input | from the channel's latch |
| `code[3:0]`, `half`, `strobe`, `blank` | output | to the channel |
| `done` | output | high once the search has ended |

## Operation

After `rst_n` rises, `trim_sar` holds `blank` high and the DAC at code 8 with `half` on for 96 cycles (1.23 us), so the channel has settled from power-up before anything is read. It then decides bits 3 to 0 in three cycles each. A decision keeps the trial bit when the latch says the output is still positive, because a higher code lowers the output. `half` drops after the last bit, which leaves the output within half a step of zero, and two cycles later `done` rises and `blank` falls. The whole search takes 110 cycles (1.41 us). An offset beyond the DAC's reach ends at code 0 or 15.

While `blank` is high the input switch (`in_blank`) opens between the pad and the main TIA's input and steers the pad to a dump node held near the TIA's trip point, so the search sees the dark offset whatever light is present. The DAC and the average loop sit on the TIA's side of the switch. When `done` rises the switch closes, and the pad's charge disturbs the output for about 3 ns. The output is back within 2 mV inside two clock cycles at every corner (design note on input blanking). A reset in operation raises `blank` with the supply up, and at either edge of `blank` no thin oxide of the switch sees more than 1.95 V (row `blank_oxide`). Once light reaches the TIA, the average loop integrates the output and sinks the mean photocurrent from the TIA's input (0 to 50 uA at every corner, more at most), so the ones and zeros sit either side of zero differential. The loop sets the channel's low cutoff between 100 and 250 kHz. In the dark a negative residual offset leaves the loop on its clamp, so no windup builds up however long the dark lasts.

## Conditions

Every figure is taken at each of these corners unless its row names fewer. The kit's process corners come with the poly resistors and MIM capacitors at their own extremes.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ss_hot | ss | 1.71 V | 85 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |
| ff_hot | ff | 1.89 V | 85 C | low |
| ss_hot_rlow | ss | 1.71 V | 85 C | low (the project's own corner, where the tails have least headroom) |

The photodiode is a 200 fF model behind 10 Ohm with a 100 fF pad, each output carries 50 fF, and `iref` comes from 10 uA with 1 MOhm and 100 fF beside it. Logic reaches the channel through kit inverters, so its edges are real.

## Figures

The table below has every row of the specification and of the project. The sources are these.

- **extracted core** means the whole channel in ngspice with the Cherry-Hooper core put back as its C-only extraction and the other blocks as schematics with estimated wire loads.
- **extracted** means the drawn core alone.
- **model** means the real-number model `model/rxfe_model.sv`, with its parameters fitted at that corner by the `model` bench.
- **RTL (Icarus)** and **routed netlist (OpenROAD)** are the trim logic's testbenches and its flow.

Worst is the figure nearest its limit over the corners that the row names, and for rows with mismatch samples it is the worst sample or the statistic that the row names. ngspice's devices are silent in transient, so every noise figure comes from `.noise`, and the model's noise is an estimate fitted to it.

The run times after the table are wall times of single runs, eight at a time on an 8-core machine. Each ngspice and Icarus run uses one thread, so its wall time is close to its CPU time. The flow runs OpenROAD on two threads.

<!-- figures:begin -->
| Row | What it is | Limit | Worst | Where | Samples | Source | Status | Run |
|---|---|---|---|---|---|---|---|---|
| `transimpedance` | differential output over photocurrent, at 1 MHz, extracted | at least 66 dBohm | 70.29 dBohm | ss_hot_rlow |  | extracted core | met | rxfe |
| `bandwidth` | -3 dB frequency of the transimpedance, extracted | at least 400 MHz | 699.4 MHz | ss_hot |  | extracted core | met | rxfe |
| `peaking` | largest rise of the transimpedance above its 1 MHz value, extracted | at most 1 dB | 0.04632 dB | ss_cold |  | extracted core | met | rxfe |
| `noise` | input-referred noise current from .noise, integrated from 1 kHz to 500 MHz, extracted | at most 1 uA | 0.1725 uA | ss_hot_rlow |  | extracted core | met | rxfe |
| `jitter` | deterministic jitter over two PRBS7 periods at 622.08 Mb/s, 20 uA peak to peak | at most 0.2 UI | 0.01247 UI | ff_hot |  | extracted core | met | rxfe |
| `link_typical` | bit errors of the whole channel, trim logic acting, over two PRBS7 periods | at most 0 bits | 0 bits | tt |  | extracted core | met | rxfe |
| `link` | bit errors of the whole channel, trim logic acting, over two PRBS7 periods | at most 0 bits | 0 bits | tt |  | extracted core | met | rxfe |
| `cmfb_pm` | phase margin of the Cherry-Hooper common-mode feedback loop | at least 60 deg | 72.83 deg | ss_cold |  | extracted core | met | rxfe |
| `tia_pm` | phase margin of the shunt-feedback TIA loop | at least 60 deg | 73.66 deg | ss_cold |  | extracted core | met | rxfe |
| `ch_pm` | phase margin of the Cherry-Hooper TIA stage's differential feedback loop | at least 60 deg | 81.75 deg | ss_hot |  | extracted core | met | rxfe |
| `startup` | time from the end of the supply ramp until the channel holds its operating point | at most 1000 ns | 100.5 ns | ss_hot |  | extracted core | met | rxfe |
| `offset_trimmed` | magnitude of the output offset after the trim search, photocurrent blanked | at most 12 mV | 3.58 mV | ss_hot, sample 5 | worst of 12 | extracted core | met | rxfe |
| `dac_step` | largest output change between adjacent offset DAC codes | at most 8 mV | 6.73 mV | ss_hot, sample 2 | worst of 12 | extracted core | met | rxfe |
| `offset_untrimmed` | output offset with the DAC's contribution at zero, mean and 3 sigma (reported) | none (reported) | -32.01 mV | ff_cold | 3sigma of 12 | extracted core | reported | rxfe |
| `power` | supply power of the channel, from a transient after start-up | at most 20 mW | 7.907 mW | tt |  | extracted core | met | rxfe |
| `model_bandwidth` | model bandwidth against the transistors at the same corner | at most 10 % | 1.813 % | ff_hot |  | model | met | rxfe |
| `logic_bench` | failed checks of the trim logic's self-checking bench around the model | at most 0 | 0 | Icarus, no analog corner |  | RTL (Icarus) | met | rxfe |
| `logic_reset` | outputs unknown after reset in Icarus | at most 0 | 0 | Icarus, no analog corner |  | RTL (Icarus) | met | rxfe |
| `flow_violations` | routing and DRC violations of the trim logic's routed block | at most 0 | 0 | slow and fast corners |  | routed netlist (OpenROAD) | met | rxfe |
| `flow_setup_slack` | worst setup slack over the slow and fast corners | at least 0 ns | 6.398 ns | slow corner (ss, 1.60 V, 100 C) |  | routed netlist (OpenROAD) | met | rxfe |
| `flow_hold_slack` | worst hold slack over the slow and fast corners | at least 0 ns | 0.1781 ns | fast corner (ff, 1.95 V, -40 C) |  | routed netlist (OpenROAD) | met | rxfe |
| `headroom` | transimpedance lost when the supply is 100 mV below the corner's | at most 1 dB | 0.4591 dB | ss_cold |  | extracted core | met | rxfe |
| `saturation_margin` | smallest Vds - Vdsat of every tail, load and pair in the signal path, at the corner's supply | at least 50 mV | 79.59 mV | ss_hot_rlow |  | extracted core | met | rxfe |
| `output_common_mode` | common mode of outp and outn into the CDR, from the operating point | 0.85 to 1.35 V | 1.307 V | ff_hot |  | extracted core | met | rxfe |
| `low_cutoff` | low -3 dB corner of the transimpedance with 10 uA of light, set by the average-photocurrent loop | 100 to 250 kHz | 113.9 kHz | ss_hot_rlow |  | extracted core | met | rxfe |
| `light_offset` | output mean under 10 uA of steady light, average loop closed | at most 12 mV | 3.266 mV | ss_hot, sample 12 | worst of 12 | extracted core | met | rxfe |
| `light_range` | output mean under 50 uA of steady light, 100 mV below the corner's supply | at most 2 mV | 0.9793 mV | ss_hot |  | extracted core | met | rxfe |
| `acquisition` | time from the light's start until the output mean stays within 2 mV, after the search and 20 us of dark, code one step off | at most 6 us | 4.641 us | ss_hot_rlow |  | extracted core | met | rxfe |
| `dc_loop_pm` | phase margin of the average-photocurrent loop at 10 uA of light | at least 60 deg | 79.47 deg | ss_cold |  | extracted core | met | rxfe |
| `tia_dummy_pm` | phase margin of the dummy TIA's own shunt-feedback loop | at least 60 deg | 72.56 deg | ss_hot_rlow |  | extracted core | met | rxfe |
| `link_offset` | trimmed output offset in the link bench, after power-up and the search | at most 12 mV | 2.166 mV | ss_cold |  | extracted core | met | rxfe |
| `latch_offset` | input offset of the trim latch in the channel, by a slow ramp at the buffer's outputs | at most 2 mV | 1.028 mV | ff_hot | sigma of 12 | extracted core | met | rxfe |
| `latch_mean_offset` | mean input offset of the trim latch in the channel over the mismatch samples, so a systematic offset fails | -1 to 1 mV | 0.2909 mV | ss_hot | mean of 12 | extracted core | met | rxfe |
| `half_step` | output shift of the DAC's half-step cell as a share of the median step | 0.4 to 0.6 | 0.4789 | ss_cold |  | extracted core | met | rxfe |
| `startup_slow_ramp` | smallest tail current after a 1 ms supply ramp, as a share of its typical value | at least 50 % | 67.34 % | ss_cold |  | extracted core | met | rxfe |
| `search_code` | distance of the searched code from the sample's own best code on its DAC staircase | at most 1 codes | 1 codes | tt, sample 7 | worst of 12 | extracted core | met | rxfe |
| `dac_monotonic` | smallest output change between adjacent offset DAC codes, so a step of the wrong sign fails | at least 1 mV | 3.137 mV | ss_cold, sample 5 | worst of 12 | extracted core | met | rxfe |
| `startup_tails` | smallest tail current at the end of the 1 us start-up, as a share of its typical value | at least 50 % | 67.34 % | ss_cold |  | extracted core | met | rxfe |
| `startup_end` | largest difference of the channel's nodes at the end of the start-up run from its operating point | at most 2 mV | 0.02248 mV | ss_cold |  | extracted core | met | rxfe |
| `offset_late_iref` | trimmed offset from a fixed -15 mV when iref arrives after the supply and reset follows it | at most 12 mV | 1.547 mV | ss_hot |  | extracted core | met | rxfe |
| `light_search_offset` | trimmed dark offset when PRBS7 of 0 to 20 uA reaches the photodiode throughout the search, which the input switch blanks | at most 12 mV | 0.6516 mV | ff_cold |  | extracted core | met | rxfe |
| `blank_oxide` | largest gate-to-drain, source or body voltage of the input switch's 1.8 V devices as blank rises and falls with the supply up, dark and under 50 uA | at most 1.95 V | 1.939 V | ff_cold |  | extracted core | met | rxfe |
| `logic_reset_values` | outputs away from their reset values while rst_n is low, and restarts whose done is not at the 110th edge | at most 0 | 0 | Icarus, no analog corner |  | RTL (Icarus) | met | rxfe |
| `flow_tree_setup_slack` | worst setup slack of the port paths with the budgets moved by the clock tree's latency | at least 0 ns | 6.503 ns | slow and fast corners |  | routed netlist (OpenROAD) | met | rxfe |
| `flow_tree_hold_slack` | worst hold slack of the port paths with the budgets moved by the clock tree's latency | at least 0 ns | 0.334 ns | slow and fast corners |  | routed netlist (OpenROAD) | met | rxfe |
| `model_transimpedance` | transimpedance of the real-number model at 1 MHz, from its fit at the corner | at least 66 dBohm | 70.29 dBohm | ss_hot_rlow |  | model | met | rxfe |
| `model_transimpedance_error` | transimpedance of the model at 1 MHz in Icarus less the transistors' from ngspice's own measure at the same corner | -0.5 to 0.5 dB | -4.967e-05 dB | ff_hot |  | model | met | rxfe |
| `model_noise` | output noise of the model in Icarus, signal off, against ngspice's onoise_total over 1 kHz to 10 GHz at the same corner | -10 to 10 % | 0.8195 % | ss_cold |  | model | met | rxfe |
| `logic_cases` | cases that the trim logic's testbench checks around the model, so a bench that silently checks fewer fails | at least 749 cases | 749 cases | Icarus, no analog corner |  | RTL (Icarus) | met | rxfe |
| `core_pm` | phase margin of the TIA stage's feedback loop, on the extracted core with its CMFB amplifier and its next stage as load | at least 60 deg | 81.87 deg | ss_hot |  | extracted | met | ch_core |

Written by `doc/datasheet_table.py` from the sign-off runs of rxfe at commit c6dca898b1 (signoff 1.6c, PASS, 2026-12-23 07:58 UTC) and ch_core at commit c6dca898b1 (signoff 1.6c, PASS, 2026-12-23 06:58 UTC).

Wall time of the benches in the run of rxfe, from the file times of each run's command line and log, as ngspice printed no time of its own. The whole spec check took 3413 s, with runs in parallel.

| Bench | Runs | Total (s) | Longest (s) | Longest at |
|---|---|---|---|---|
| ac | 6 | 45.5 | 11.4 | ff_cold |
| noise | 6 | 26.2 | 6.1 | ss_cold |
| loops | 6 | 89.3 | 27.8 | ff_cold |
| startup | 6 | 227.0 | 45.4 | ff_hot |
| startup_slow | 6 | 52.1 | 9.2 | ss_cold |
| power | 1 | 4.7 | 4.7 | tt |
| dac | 66 | 1097.6 | 42.8 | ff_cold, sample 3 |
| trim | 60 | 6288.0 | 152.8 | tt, sample 2 |
| trim_late | 6 | 799.1 | 138.2 | tt |
| trim_light | 6 | 528.8 | 93.0 | ss_cold |
| blank_stress | 6 | 664.5 | 117.7 | ss_cold |
| latch | 60 | 11343.3 | 239.5 | ss_hot, sample 1 |
| light | 66 | 132.8 | 3.1 | ff_cold, sample 8 |
| acquire | 6 | 415.0 | 77.5 | ss_hot |
| link | 6 | 4586.6 | 803.5 | ss_hot_rlow |
| model | 6 | 305.2 | 73.8 | ff_cold |
| logic | 1 | 157.0 | 157.0 | tt |
| flow | 1 | 131.0 | 131.0 | tt |

Wall time of the benches in the run of ch_core, from the file times of each run's command line and log, as ngspice printed no time of its own. The whole spec check took 5 s, with runs in parallel.

| Bench | Runs | Total (s) | Longest (s) | Longest at |
|---|---|---|---|---|
| core | 5 | 9.4 | 2.4 | ff_cold |
<!-- figures:end -->

In the figure table the `peaking` row is taken in the dark, and under light the specification's peaking of at most 1 dB fails (the average loop's rise of 1.1 to 2.3 dB near 0.7 MHz at tt under 10 to 50 uA), as on the pending list.

## Offset before trim

The untrimmed offset is the mean output at code 7 with `half` off and code 8 with `half` on, the one pair of settings where the DAC's currents cancel. The table gives the mean and the mean less and plus three sigma (sample standard deviation) of the 12 fixed-seed mismatch samples at each corner, with the core extracted, from the sign-off run named under the figure table.

<!-- offset:begin -->
| Corner | Samples | Mean (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Samples from, to (mV) |
|---|---|---|---|---|---|
| tt | 12 | -1.8 | -31.9 | +28.2 | -12.9 to +24.0 |
| ss_cold | 12 | -1.6 | -31.6 | +28.4 | -12.1 to +24.0 |
| ss_hot | 12 | -1.7 | -31.7 | +28.4 | -12.8 to +24.0 |
| ff_cold | 12 | -2.0 | -32.0 | +28.0 | -12.9 to +23.8 |
| ff_hot | 12 | -2.1 | -30.6 | +26.4 | -12.9 to +22.6 |
<!-- offset:end -->

Every sample lies within the DAC's reach, which is 7.5 times the smallest step. At ff_cold and ff_hot the steps are smallest, and a part at three sigma would lie 2 to 4 mV beyond the reach and end that far past the last code, still inside the 12 mV limit (design note on the DAC's reach). How far the search leaves each sample from zero is the row `offset_trimmed`, and how far from its own best code on its staircase the row `search_code`. The trimmed offset, 3.6 mV at worst, is taken with `blank` high. In the dark with `blank` low, the output moves by up to 7.7 mV at ff_hot and reaches, in some samples exceeds, the 12 mV.

## Model

`model/rxfe_model.sv` is a real-number SystemVerilog model of the channel at a fixed step of 1/32 UI (50.2 ps). A low-frequency transimpedance sits behind a complex pole pair and one real pole. The offset, the DAC's output at each code and half state, and the average loop's sink act as currents at the input. The loop is an integrator on the output, clamped between zero and the sink's range and held while `blank` is high, and the latch decides at the rising edge of `strobe` against its own offset. Input noise is white plus a part rising with frequency, drawn from a seeded generator. It is fitted to the output noise of `.noise` up to 10 GHz, so it is an estimate.

The `model` bench simulates the channel's cells at the corner it runs at (dark AC, 10 uA AC, noise at 10 uA, the 16 codes in both half states, the sink's range and the latch's trip point), fits the parameters, and runs the model in Icarus on a 1 uA step, a swept tone and its own noise. The transistors' transimpedance, bandwidth and output noise are ngspice's own measures in those decks, apart from the fit. The table comes from the sign-off run named under the figure table. "Transistors" means the channel with the core extracted.

<!-- model:begin -->
| Corner | Zt, model and transistors (dBOhm) | Bandwidth, model and transistors (MHz) | Bandwidth error (%) | f0 (GHz) | Q | Real pole (GHz) | Low cutoff (kHz) | Output noise to 10 GHz, model and transistors (mV) | Sink range (uA) | Latch offset (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 73.55 / 73.55 | 846.9 / 843.4 | 0.42 | 0.983 | 0.665 | 2.14 | 149.5 | 1.540 / 1.529 | 82.5 | -0.009 |
| ss_cold | 73.91 / 73.91 | 804.0 / 798.2 | 0.74 | 0.762 | 0.769 | 3.33 | 168.1 | 1.356 / 1.345 | 72.1 | +0.260 |
| ss_hot | 74.73 / 74.73 | 703.6 / 699.4 | 0.59 | 0.750 | 0.698 | 2.16 | 124.5 | 1.702 / 1.690 | 66.1 | +0.011 |
| ff_cold | 72.21 / 72.21 | 1024.8 / 1021.5 | 0.33 | 1.457 | 0.655 | 1.55 | 191.7 | 1.330 / 1.322 | 106.0 | -0.008 |
| ff_hot | 72.19 / 72.19 | 784.5 / 798.9 | 1.81 | 1.434 | 0.757 | 0.80 | 131.7 | 1.511 / 1.500 | 94.8 | +0.008 |
| ss_hot_rlow | 70.29 / 70.29 | 880.7 / 876.6 | 0.47 | 0.886 | 0.749 | 2.32 | 113.8 | 1.373 / 1.363 | 83.8 | +0.006 |
<!-- model:end -->

The rows `model_bandwidth`, `model_transimpedance_error` and `model_noise` hold the model to the transistors at every corner (design note on fitting the model).

## Long eyes

`make eye` runs the model at every corner on PRBS7 and PRBS15, 32768 judged bits each, at 20 uA peak to peak with the trim search and the average loop acting and the model's noise on. Each eye is sliced at zero differential. Every eye is open with no bit error. The full table, with each eye's opening and the crossings' spread, with the command that made it, is the record of long eyes (`doc/eyes.md`).

![Long eye of the model](img/model_eye.png)

PRBS15 closes the eye by a few mV more than PRBS7, because its long runs of equal bits let the output wander below the loop's low cutoff.

## Trim logic

`trim_sar` is checked in Icarus by a self-checking testbench around the model at its tt parameters and by a reset test, both run by the `logic` bench (design note on the trim search's testbenches). The testbench runs 749 cases over output offsets from -60 to +60 mV with latch offsets of 0, +-1.2 and +-3.6 mV, and 24 cases with the model's noise on. It checks each final code against the ideal search and the nearest-zero code on the model's own DAC table, the clamp at code 0 or 15, the 110 cycles from reset to `done`, every strobe, and at every clock edge that `blank` is the inverse of `done`, that `half` falls on its own edge and that the code holds in the cycle before each strobe. The reset test asserts `rst_n` 401 times from a fixed seed (139 times mid-search and 67 times on the edge where `done` rises) and counts every unknown output from the first reset on.

The flow takes `trim_sar` through the stock OpenROAD flow on sky130hd at 77.76 MHz, with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries and a 5% derate, times the routed block again at each corner with that corner's extraction, and runs the kit's KLayout DRC deck on its GDS (design note on the trim logic's flow). The table comes from the sign-off run named under the figure table.

<!-- logic:begin -->
| Figure | Value |
|---|---|
| Failed checks of the testbench | 0 of 749 cases |
| Unknown outputs after reset | 0 |
| Wrong reset values or restarts | 0 of 401 resets |
| Routing and DRC violations (router, KLayout deck) | 0 and 0 |
| Antenna violations, unrouted nets | 0 and 0 |
| Slew, capacitance and fanout violators | 0, 0 and 0 |
| Setup slack, slow and fast | 6.398 ns and 7.385 ns |
| Hold slack, slow and fast | 0.251 ns and 0.178 ns |
| Port slack with the budgets moved by the tree's latency, setup and hold | 6.503 ns and 0.334 ns |
| Cells without taps and fillers | 103, 1217 um^2 of cells in a 3337 um^2 core |
<!-- logic:end -->

## Plots

Each plot is drawn by `doc/plots.py` from the sign-off run named under the figure table, with the core extracted, except the model's eye, which `doc/plot_model_eye.py` draws from the work folder of `make eye`. Each says its source in its title.

![Transimpedance at each corner](img/zt_corners.png)

The dark transimpedance at the corner's supply. ss_hot_rlow has the lowest gain, because its poly resistors, RF among them, are at their low extreme. ss_hot has the lowest bandwidth.

![Input noise density](img/noise_density.png)

The input-referred noise density at tt and at the noisiest corner. With 10 uA of light the average loop's sink and integrator add noise below 1 MHz, where the loop also takes the gain away.

![DAC staircase](img/dac_staircase.png)

The output at each code for the 12 mismatch samples at tt, both half states. The staircase crosses zero for every sample, and `half` raises the output by about half a step.

![Link eye](img/link_eye.png)

The whole channel at tt, with the trim logic and the average loop acting, over two PRBS7 periods at 622.08 Mb/s and 20 uA peak to peak, folded on the unit interval.
