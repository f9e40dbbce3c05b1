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

The search keeps the upper of two adjacent codes when that code's output with `half` on is above the latch offset. The nearest-zero rule keeps it when the midpoint of the two outputs with `half` off is above zero. So the two disagree only when that midpoint lies between zero and the latch offset plus the half cell's shortfall from half a step, and a case one code off is accepted only there. At tt the half cell gives 2.41 to 2.43 mV against half-steps of 2.51 to 2.53 mV, so even with no latch offset a 0.1 mV window below each midpoint ends one code low.

The cases are the following:

- output offsets from −60 to +60 mV in 1 mV steps, at latch offsets of 0, ±1.2 and ±3.6 mV (605 cases, while the DAC cancels offsets from −36.6 to +39.0 mV)
- offsets 20 µV either side of each of the search's 15 decisions, at latch offsets of 0 and ±1.2 mV (90 cases)
- offsets 20 µV either side of each of the 15 midpoints of the staircase, with no latch offset (30 cases)
- 24 cases with the model's noise on, offsets drawn within ±45 mV, each with its own seed (101 to 124)

The model's noise is off in the first 725 cases, which must match exactly.

## Reset test

`rtl/tb/reset_tb.sv` runs `trim_sar` with `cmp` drawn afresh at each strobe. Icarus starts every register at X, and the clock runs for three edges before the first reset, so a register that the reset misses stays unknown. `rst_n` is then asserted 401 times at moments drawn from a fixed seed. These include the edge on which `done` rises (67 times), mid-search after the 96 wait cycles (139 times), during the wait, after `done`, and between edges as well as on a rising edge (166 times). Each reset is held for up to 3 cycles, sometimes for less than one with no edge inside it. Release is kept at least 1 ns clear of a rising edge, as the flops' recovery and removal times require.

From the first assertion on, every X or Z on `code`, `half`, `strobe`, `blank` and `done` is counted at both edges of the clock and 1 fs after every output change (`unknown_outputs`). While `rst_n` is low the outputs must hold their reset values (code 8, `half` and `blank` high, `strobe` and `done` low). After each release `done` must be low up to the 109th rising edge and high from the 110th. Both kinds of miss are counted in `reset_failures`, which the project's row `logic_reset_values` holds to zero.

The restart check is needed because a missing reset is not always an unknown output. With the reset of `half` or `done` removed, the test counted 229 and 1028 unknown outputs. With the reset of `count` or `state` removed, every output stayed known, but the search never left its wait and `done` never rose, which only `reset_failures` caught (1246 misses each).

## Results

The figures come from `signoff sim signoff/rxfe.toml logic` (tt, the only corner of these rows). The run took 101 s, nearly all of it in the search around the model. The reset test takes under a second.

| Figure | Value |
|---|---|
| `failures` | 0 |
| `cases` | 749 |
| `cycles` | 110 |
| `clamped` (checks at code 0 or 15) | 231 |
| `off_nearest` (noise off, one code from nearest zero, all explained) | 209 |
| `noise_off_search` (noise on, one code from the ideal search) | 6 of 24 |
| `unknown_outputs` | 0 |
| `reset_failures` | 0 |

No check failed on `trim_sar` as it stands. The planted fault `tests/faults/search_keeps_bit.patch` writes the trial bit only when `cmp` is 1, so every search ends at code 15. Applied to a copy of the project it gave `failures = 1326` over the same 749 cases, and it left the reset test clean, as expected of a fault in the decision alone.
