# Trim search decisions against the latch's own offset

The `trim` bench now steps each sample through its own DAC staircase after the search (half step off, 25 ns a code) and prints `code_error`, the distance in codes between the searched code and the code whose output is nearest zero. Before the fix below, 8 of 12 samples at ff_hot ended one code away and sample 10 two codes away (`trim` bench, ff_hot, 12 samples, schematic). In sample 10 the third trial saw +3.9 mV at the output and the latch decided negative, while the `latch` bench of that time gave the same sample a trip point of +0.96 mV.

Three suspects were ruled out on that sample.

- The output had settled. The differential output 8 ns before each strobe and at the strobe agreed within 0.01 mV.
- Kickback through the buffer did not move the trip point. A copy of the channel whose latch was fed from ideal sources through 1 kOhm at 1.33 V, while the rest of the channel ran, tripped at 4.74 mV against 4.75 mV when fed by the buffer. Over 12 samples the two differed by at most 0.6 mV.
- The latch bench's fixed 1.0 V common mode explains little. Moving it to 1.33 V changed sample 10 from 0.96 to 1.36 mV.

Cause. A sample's mismatch draws follow the deck, not the instance, so sample 10 of the old latch bench and sample 10 of the channel's benches are different latches. Printing the thresholds shows it. In ff_hot sample 1 the cross-coupled NMOS pair differed by +11.7 mV in the channel and by -1.0 mV in the latch bench. The latch in the channel had an offset sigma of 2.44 mV at ff_hot, not the 1.5 mV the old bench reported for its own draws. Most of it came from the 0.6 um^2 cross-coupled NMOS pair, whose difference of 12 to 22 mV moved the trip point by 1.5 to 3.7 mV, and the rest from the input pair. A shorter latch tail (W = 1) or 40 kOhm input resistors changed the sigma by less than 0.1 mV, and a 200 fF capacitor at each gate behind 10 kOhm made it 4.3 mV (12 samples at ff_hot each).

Fix. The `latch` bench now measures the latch in the channel, so the row `latch_offset` judges the very latch that the search uses, at each corner's output common mode and with the buffer as its source. The photocurrent is set from two operating points so that the output sits at zero, and a 6 uA ramp then crosses zero at 0.1 to 0.14 mV a strobe. The old bench stays as `latch_alone` for the input charge. In `sa_latch` the cross-coupled NMOS and PMOS pairs are W = 4 um, L = 1 um (4 um^2) and the input pair W = 16 um, L = 1.5 um (24 um^2).

The table gives the figures after the fix, from 12 samples at each corner (`latch` and `trim` benches, schematic). Before it, the latch in the channel had a sigma of 2.44 mV at ff_hot, read at the rise of `cmp`. The bench now reads the output 1 ns before the deciding strobe, because the latch's regeneration moves the buffer's outputs by up to 1 mV before `cmp` rises.

| Corner | Latch offset sigma (mV) | Searches one code off | Largest code error | Largest trimmed offset (mV) |
|---|---|---|---|---|
| tt | 1.19 | 5 of 12 | 1 | 4.0 |
| ss_cold | 1.09 | 2 of 12 | 1 | 4.1 |
| ss_hot | 1.23 | 3 of 12 | 1 | 3.9 |
| ff_cold | 1.25 | 0 of 12 | 0 | 2.0 |
| ff_hot | 1.34 | 7 of 12 | 1 | 4.2 |

One code off is expected whenever the latch's offset is larger than the distance from the output at the best code to the nearest half-step boundary, so the row `search_code` allows one code. Two codes off needs a latch offset of more than about one step (3.5 mV at ff_cold, the smallest step over these samples), nearly three sigma.

The earlier note on the trimmed offset beyond 12 mV at ff_hot put its miss down to kickback through the buffer's load mismatch, from a copy of the latch bench. That copy had the same sample number but different draws, so the 20 kOhm input resistors it led to were never shown to matter. They stay, because they also hide the latch's input charge from the data path.
