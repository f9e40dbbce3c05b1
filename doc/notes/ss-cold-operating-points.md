# Operating points at ss_cold

The headroom case of the design is ss, 1.71 V, -40 C, with res and cap high. The table gives the saturation margin Vds - Vdsat of each device that the `ac` bench watches at that corner, with the DAC at code 8, no light and the Cherry-Hooper core extracted (`ac` bench at ss_cold in the sign-off run of 2026-12-22; the core's devices are read from their replicas in `benches/core_sense.spice`). The row `saturation_margin` holds the smallest of them at 50 mV or more at every corner, and the row `headroom` holds the transimpedance drop within 1 dB with the supply 100 mV lower (0.46 dB at ss_cold).

| Device | Margin (mV) |
|---|---|
| Gm pair | 1046 |
| Gm tail | 158 |
| TIA-stage pair | 733 |
| TIA-stage tail | 447 |
| TIA-stage PMOS load | 117 |
| CMFB OTA input, output side | 88 |
| CMFB OTA tail | 534 |
| Buffer pair | 329 |
| Buffer tail | 406 |
| Average loop pair, two sides | 312, 491 |
| Average loop mirror, two sides | 740, 562 |
| Average loop tail | 82 |
| Average loop transconductor | 902 |
| Average loop sink | 801 |

The output common mode is 0.94 V. The tightest devices are the loop's tail and the OTA's input on the output side, at 82 and 88 mV. Over all the corners the smallest margin is 80 mV, the buffer tail at `ss_hot_rlow` (design note on tail headroom), and over the crossings 60 mV, the loop's tail at ss, -40 C with the poly low (design note on the crossings).
