# Testbenches of the trim search

`trim_sar` is checked in Icarus by two testbenches, both run by `rtl/tb/logic.py` (the `logic` bench, or `make logic`). The first closes the loop through the real-number model `rxfe_model` at its tt parameters, so the search reads a real latch decision from a settled output. The second drives `trim_sar` alone and resets it at awkward moments.

## Search around the model

Every case starts with a reset, during which the testbench sets the model's output offset before trim (`offset_v`) and the latch's offset (`latch_offset_v`). The search then runs from the release of `rst_n` to `done` and for 8 cycles after it. The expected codes come from the model's own DAC table (`dac_v`), so the testbench follows the model when its parameters are remade.

| Check | Rule |
|---|---|
| Final code, noise off | equal to the ideal search on the DAC table for that latch offset (half on, bit kept while the output is above the latch offset) |
| Nearest code, noise off | within one code of the code whose output with `half` off is nearest zero, and one code off only where the latch offset can explain it |
| Clamp | code 15 when even code 15 leaves the output above the latch's threshold, code 0 when even code 0 leaves it below |
| Final code, noise on | within one code of the ideal search without noise |
| Cycles | `done` rises on the 110th rising edge after release |
| Wait | code 8, `half` and `blank` high and `strobe` low for the first 96 cycles |
| Strobes | exactly 4 strobes, each one cycle long, the n-th with bit 3 − n set and the bits below it clear, `half` and `blank` high |
| At done | `blank` and `half` low |
| After done | code, `done`, `blank` and `half` held, no further strobe |
| Every edge | `blank` the inverse of `done` |
| Every edge | `half` high up to the 107th edge and low from the 108th, where the last bit is decided |
| Every strobe | the code unchanged since the edge before the one on which `strobe` rises |

The search keeps the upper of two adjacent codes when that code's output with `half` on is above the latch offset. The nearest-zero rule keeps it when the midpoint of the two outputs with `half` off is above zero. So the two disagree only when that midpoint lies between zero and the latch offset plus the half cell's shortfall from half a step, and a case one code off is accepted only there. At tt the half cell gives 2.41 to 2.43 mV against half-steps of 2.51 to 2.53 mV, so even with no latch offset a 0.1 mV window below each midpoint ends one code low.

The cases are the following:

- output offsets from −60 to +60 mV in 1 mV steps, at latch offsets of 0, ±1.2 and ±3.6 mV (605 cases, while the DAC cancels offsets from −36.6 to +39.0 mV)
- offsets 20 µV either side of each of the search's 15 decisions, at latch offsets of 0 and ±1.2 mV (90 cases)
- offsets 20 µV either side of each of the 15 midpoints of the staircase, with no latch offset (30 cases)
- 24 cases with the model's noise on, offsets drawn within ±45 mV, each with its own seed (101 to 124)

The model's noise is off in the first 725 cases, which must match exactly.

The edges follow from `trim_sar`. With the wait of 96 cycles, the trial, strobe and decide states of bit 3 take the 97th to 99th rising edges after release, and bit 0 is decided on the 108th. That edge also drops `half`, and `done` rises with `blank` falling two settling edges later, on the 110th. Each edge is sampled 1 ps after it, from release to 8 edges past `done`, and the code is compared with its value one edge earlier wherever `strobe` has just risen. A case counts one failure for each kind of check it misses, however many edges miss it.

The per-edge checks were added after two slips were found to pass the bench, because it looked at `blank` and `half` only at `done` and after it. With `blank` falling one cycle before `done`, or `half` falling one cycle late, every final code, cycle count and held output was as before. Both are now planted faults of the `logic` bench, `tests/faults/blank_early.patch` and `tests/faults/half_late.patch`. Each was applied with `patch -p1` to a copy of the files the bench reads and run there by `rtl/tb/logic.py`, and each gave `failures = 749`, one for every case, against 0 on the unpatched copy. A third trial, not kept as a fault, set the trial bit on the strobe's own edge and gave 1639 failures, from the code check and from the decisions it spoils.

## Reset test

`rtl/tb/reset_tb.sv` runs `trim_sar` with `cmp` drawn afresh at each strobe. Icarus starts every register at X, and the clock runs for three edges before the first reset, so a register that the reset misses stays unknown. `rst_n` is then asserted 401 times at moments drawn from a fixed seed. These include the edge on which `done` rises (67 times), mid-search after the 96 wait cycles (139 times), during the wait, after `done`, and between edges as well as on a rising edge (166 times). Each reset is held for up to 3 cycles, sometimes for less than one with no edge inside it. Release is kept at least 1 ns clear of a rising edge, as the flops' recovery and removal times require.

From the first assertion on, every X or Z on `code`, `half`, `strobe`, `blank` and `done` is counted at both edges of the clock and 1 fs after every output change (`unknown_outputs`). While `rst_n` is low the outputs must hold their reset values (code 8, `half` and `blank` high, `strobe` and `done` low). After each release `done` must be low up to the 109th rising edge and high from the 110th. Both kinds of miss are counted in `reset_failures`, which the project's row `logic_reset_values` holds to zero.

The restart check is needed because a missing reset is not always an unknown output. With the reset of `half` or `done` removed, the test counted 229 and 1028 unknown outputs. With the reset of `count` or `state` removed, every output stayed known, but the search never left its wait and `done` never rose, which only `reset_failures` caught (1246 misses each).

## Results

The figures come from `signoff sim signoff/rxfe.toml logic` (tt, the only corner of these rows), RTL in Icarus. The run took 76 s, nearly all of it in the search around the model. The reset test takes under a second. The project's row `logic_cases` holds `cases` at 749 or more, so a bench that silently checks fewer cases fails.

| Figure | Value |
|---|---|
| `failures` | 0 |
| `cases` | 749 |
| `cycles` | 110 |
| `clamped` (checks at code 0 or 15) | 231 |
| `off_nearest` (noise off, one code from nearest zero, all explained) | 209 |
| `noise_off_search` (noise on, one code from the ideal search) | 7 of 24 |
| `unknown_outputs` | 0 |
| `reset_failures` | 0 |

`rtl/tb/logic.py` also refuses a log with FAIL lines whose failure count is zero, so a check that prints a miss without counting it cannot pass. The model's noise was refitted to the output noise up to 10 GHz (design note on fitting the model), which raised its output rms at tt from about 1.0 to 1.53 mV, and one more noisy case than before now ends one code from the ideal search.

No check failed on `trim_sar` as it stands. The planted fault `tests/faults/search_keeps_bit.patch` writes the trial bit only when `cmp` is 1, so every search ends at code 15. Applied to a copy of the project it gave `failures = 1326` over the same 749 cases, and it left the reset test clean, as expected of a fault in the decision alone.
