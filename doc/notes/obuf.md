# Output buffer: bandwidth and common mode

Bandwidth. In a testbench of the buffer alone (schematic, 100 fF per output, not one of the project's benches), plain LVT PMOS diode loads gave only 2.5 GHz at tt and 2.3 GHz at ff_hot. At L = 0.35 um the PMOS's own gate capacitance nearly doubles the load. A 310 Ohm `res_high_po` in series with each diode's gate carries no DC, so the common mode is unchanged, and makes the load inductive above about 1 GHz. The buffer alone now reaches 4.7 GHz at tt and 3.4 GHz at ff_hot with at most 0.2 dB of peaking.

Common mode. The output common mode is Vdd - Vsg of the diode loads, so it follows the supply: 0.89 V at ss, -40 C with the poly low and 1.31 V at ff_hot (`ac` bench at the crossings, schematic). The channel's output range is given as 0.85 to 1.35 V, and the `ac` bench prints `out_cm_v`, which the row `output_common_mode` holds in that range at every corner. A later change widened the input pair to 10 um for tail headroom at ss, 85 C with the poly low, which raised the buffer's gain from 0.9 to about 1.1 (design note on tail headroom).
