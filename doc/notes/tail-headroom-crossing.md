# Tail headroom at ss, 85 C, res low

At ss, 1.71 V, 85 C with the poly resistors at their low corner, the constant-gm tails are at their largest, because the bias current grows as 1/(mu R^2), while R1 is at its smallest. R1's drop grows as 1/(mu R), so the x and y common modes fell to 1.08 V. The TIA-stage tail kept only 12 mV above Vdsat and the buffer tail went 56 mV into triode. The `headroom` row read -0.22 dB there, because the gain rose as the tail left saturation, so that row could not catch it (`ac` bench on a crossing configuration, schematic).

Fix. R1 is 15% shorter (L = 8.1 um), which lifts the x common mode by about 60 mV at that crossing and 45 mV at ss_cold. The TIA-stage tail and the buffer tail are 1.5 times wider with their diodes (6 um fingers), and the buffer pair is 10 um wide instead of 7 um, so its Vgs leaves the tail more room. The buffer's gain rose from 0.9 to about 1.1 and the transimpedance by about 1.8 dB. The smallest margin over the five corners and the crossings is now 75 mV, at that crossing (buffer tail), and the TIA-stage PMOS loads keep 105 mV at ff_cold.

The `ac` bench prints the smallest of its margins as `margin_min_mv`, held at 50 mV or more by the row `saturation_margin`, and the crossing is a corner of the project's own, `ss_hot_rlow`, in the channel's configuration.
