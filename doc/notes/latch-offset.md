# Trim latch offset

Systematic offset. In the `latch` bench (schematic), the first StrongARM cut showed 4.7 mV of systematic offset. The NAND set-reset latch loaded each regenerating node with an NMOS gate whose capacitance depended on the state it held. Taking the set-reset inputs from the bottom nodes cut this to 0.36 mV, and two inverters between each latch node and its NAND, whose first stage always starts from the same state, brought it to 0.06 mV.

Random offset. With a 6 um^2 `nfet_01v8` input pair, 12 mismatch samples gave a sigma of 1.93 mV at tt and 2.15 mV at ss_cold, against the 2 mV of the project's `latch_offset` row. The pair is now W = 8 um, L = 1.5 um (12 um^2), and the same 12 samples give 1.49 mV at ss_cold (`latch` bench, schematic). The input charge grows to 21 fF per input at rest and 91 to 94 fF while evaluating. The series resistors added after the first sign-off run (see the note on the trimmed offset beyond 12 mV at ff_hot) keep that charge off the buffer, and the latch still decides 2 mV within 1.5 ns at ss (a timing testbench of the latch alone, outside the project's benches).

Measurement. `cin_ff` changed between runs while the inputs sat at 0 mV with the clock high, because the latch could stay metastable. The bench now holds -20 mV across the inputs during that phase.

In the channel. The latch bench measured other draws than the latch in the channel, because a sample's mismatch follows the deck. Judged in the channel, the 12 um^2 pair with 0.6 um^2 regeneration devices had a sigma of 2.44 mV at ff_hot. The input pair is now 24 um^2 and the regeneration devices 4 um^2, which gives 1.09 to 1.34 mV over the five corners (see the note on trim search decisions against the latch's own offset). The input charge is now 48 fF at rest and 193 fF while evaluating (`latch_alone` bench, ss_cold, schematic).
