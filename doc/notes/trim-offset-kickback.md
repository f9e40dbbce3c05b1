# Trimmed offset beyond 12 mV at ff_hot

The first sign-off run had one of 60 mismatch samples of the `trim` bench over the limit: 13.3 mV at ff_hot, sample 3 (schematic). At tt the same samples ended between 0.4 and 8.2 mV, far more than half a DAC step plus the latch offset that the latch bench reports (sigma 1.5 mV).

Cause: in sample 3 at tt the first trial saw +5.8 mV at the output and the latch decided negative, while the latch alone trips at +3.6 mV at that common mode (a copy of the `latch` bench at 1.14 V, same sample). Waveforms of the `trim` bench around the strobe showed the differential output falling by 2.9 mV in the 0.6 ns before the latch decided. When the latch's 12 um^2 input pair turns on, it draws its channel charge from the buffer's outputs, a common-mode dip of tens of millivolts. The buffer's LVT diode loads are mismatched, so part of that dip turns differential and adds to the latch's offset. The latch bench drives the latch from matched resistors and cannot show it.

Fix: a 20 kOhm `res_high_po_0p69` in series with each latch input. The turn-on charge now reaches the buffer spread over about 1.8 ns instead of arriving within the decision, and the resistors match well enough that the dip they carry stays common mode. The 12 samples of `trim` now end within 4.4 mV at tt and 6.8 mV at ff_hot, the worst corner, and the latch's own offset sigma is 1.3 to 1.5 mV. The resistors also hide the latch's input capacitance from the data path.

A smaller input pair (6 um^2) with 10 kOhm did worse (up to 6.5 mV at tt), since its own offset is larger.

Later runs showed that the comparison above was wrong. A sample's mismatch draws follow the deck, not the instance, so sample 3 of the latch bench's copy and sample 3 of `trim` were different latches, and the 3.6 mV trip point belonged to another latch. The design note on the search's decisions gives the real cause, the latch's own offset in the channel, and its fix. The 20 kOhm resistors stay, because they keep the latch's input charge off the data path.
