# Crossings

The five sign-off corners pair slow devices with high-resistance poly and a low supply, and fast devices with low-resistance poly and a high supply. The specification's ranges allow the other pairings too, so each block's shortest bench was run once at the crossings below, outside CI. One of them, ss at 1.71 V and 85 C with the poly low (`ss_hot_rlow`), broke the Cherry-Hooper's tails (design note on tail headroom) and is now a corner of the channel's own configuration, so every row holds there in CI.

| Crossing | Process | Supply | Temperature | Poly and MIM |
|---|---|---|---|---|
| `ss_cold` (a sign-off corner) | ss | 1.71 V | -40 C | high |
| `ss_cold_rlow` | ss | 1.71 V | -40 C | low |
| `ss_hot_rlow` (now a sign-off corner) | ss | 1.71 V | 85 C | low |
| `ff_hot_lowv` | ff | 1.71 V | 85 C | low |
| `ff_cold_rhigh` | ff | 1.89 V | -40 C | high |
| `tt_cold_lowv` | tt | 1.71 V | -40 C | typical |

The command is `make crossings`, which writes a configuration with these corners into `build/crossings/` and runs `ac`, `loops`, `dac`, `latch`, `startup`, `light` and `acquire` at each of them with no mismatch samples:

```
python3 benches/crossings.py ac loops dac latch startup light acquire
```

## Results

Channel with the Cherry-Hooper core extracted and every other block on its schematic, nominal devices. Every row that these benches feed was met at every crossing. The input switch's row comes from `python3 benches/crossings.py blank_stress`, run once with the switch's present gate drive (design note on the oxide stress of the gate kick).

| Figure | Row's limit | ss_cold | ss_cold_rlow | ss_hot_rlow | ff_hot_lowv | ff_cold_rhigh | tt_cold_lowv |
|---|---|---|---|---|---|---|---|
| Transimpedance (dBOhm) | at least 66 | 73.9 | 70.0 | 70.3 | 72.0 | 76.0 | 73.1 |
| Bandwidth (MHz) | at least 400 | 917 | 1144 | 1013 | 916 | 854 | 1043 |
| Peaking (dB) | at most 1 | 0.38 | 0.69 | 0.18 | 0.00 | 0.00 | 0.06 |
| Transimpedance drop 100 mV lower (dB) | at most 1 | 0.46 | 0.49 | 0.14 | 0.16 | 0.25 | 0.36 |
| Smallest saturation margin (mV) | at least 50 | 82 | 60 | 80 | 121 | 114 | 109 |
| Output common mode (V) | 0.85 to 1.35 | 0.94 | 0.89 | 0.97 | 1.14 | 1.29 | 1.01 |
| Low cutoff at 10 uA (kHz) | 100 to 250 | 169 | 166 | 114 | 128 | 192 | 179 |
| CMFB loop margin (deg) | at least 60 | 72.8 | 75.1 | 74.9 | 75.4 | 72.0 | 73.5 |
| TIA loop margin, main and dummy (deg) | at least 60 | 69.3, 68.9 | 64.8, 63.9 | 69.7, 68.6 | 81.1, 79.6 | 85.4, 85.0 | 72.5, 71.8 |
| Cherry-Hooper loop margin (deg) | at least 60 | 82.2 | 84.0 | 84.8 | 84.9 | 81.0 | 82.9 |
| Average loop margin (deg) | at least 60 | 79.5 | 81.9 | 84.4 | 84.2 | 77.1 | 79.4 |
| Smallest tail after the 1 us ramp (%) | at least 50 | 67 | 97 | 100 | 100 | 71 | 79 |
| Output mean under 10 uA (mV) | at most 12 | 1.02 | 0.80 | 1.04 | 1.52 | 1.21 | 0.98 |
| Output mean under 50 uA, 100 mV lower (mV) | at most 2 | 0.64 | 0.73 | 0.89 | 0.97 | 0.52 | 0.62 |
| Acquisition (us) | at most 6 | 3.49 | 3.30 | 4.64 | 3.45 | 2.77 | 3.07 |
| DAC step, nominal (mV) | at most 8 | 5.15 | 3.27 | 3.47 | 4.17 | 6.67 | 4.70 |
| Largest thin-oxide voltage of the input switch at the edges of `blank` (V) | at most 1.95 | 1.76 | 1.76 | 1.76 | 1.75 | 1.94 | 1.75 |

The lowest TIA margin, 63.9 deg for the dummy, is at ss_cold_rlow, where the inverter is slow and RF is low. The lowest saturation margin, 60 mV, belongs to the average loop's tail at the same crossing.

## The DAC at the poly corners

The DAC's unit current comes from `iref`, while its step at the output follows RF, so the step spreads with the poly corner. `dac` with 12 mismatch samples at the two poly extremes gave a largest step of 7.67 mV at ff_cold_rhigh (sample 11) and a smallest of 2.36 mV at ss_cold_rlow, so the row `dac_step` holds at ff_cold_rhigh with only 0.33 mV to spare. The untrimmed offset there was -28.0 mV at three sigma. The design note on the DAC's reach covers the other end, where the smallest steps limit the reach, and the search's results at three crossings. Both ends come from the same cause, a unit current that does not follow the poly resistors.
