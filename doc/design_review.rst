Design review
=============

The plan of the receive front end was reviewed before any circuit was drawn, by
working concrete cases through it against the specification, with calculations from
the kit's model files and no simulation. A second review of the plan followed with
three more cases. Each finding below keeps
its failing case, how serious it was, what was changed, and the bench or row that now
shows it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With short-channel thresholds at ss and -40 C, the inverter TIA's output sat
       near 0.79 V and the Gm pair's Vgs plus overdrive left its tail no Vds, so the Gm
       current collapsed at ss_cold. The buffer's output common mode fell to 0.70 V.
     - blocking
     - LVT PMOS in the TIA lifts its output to 0.93 V at ss_cold. The Gm pair is LVT,
       at the length of its lowest threshold, in an isolated p-well with each body on
       its source. The buffer's loads are LVT PMOS diodes.
     - ``ac`` also runs 100 mV below each corner's supply, and the row ``headroom``
       holds the transimpedance drop within 1 dB at every corner. The operating points
       at ss_cold are in the design note on ss_cold operating points.
   * - R2
     - With fixed tail currents, gm1 rises when cold, so RF x gm1 x RF2 reached 1.45
       to 1.87 times typical at ss_cold (a DAC step of 7 to 9 mV) and fell to about
       0.6 times at ff_hot (66 to 68 dBohm).
     - blocking
     - A constant-gm bias with a ``res_high_po`` resistor sets the Cherry-Hooper and
       buffer tails, so gm1 x RF2 holds. RF and RF2 are ``res_high_po``. The DAC unit
       comes from ``iref``.
     - ``ac`` at all five corners (row ``transimpedance``), and ``dac`` with 12
       mismatch samples at all five corners (row ``dac_step``, every adjacent step
       printed).
   * - R3
     - An LVT latch pair small enough for 20 fF of input has an offset sigma of 4 to
       5 mV, so the trimmed offset reached 16 to 18 mV.
     - serious
     - The latch's input pair is a regular-Vt ``nfet_01v8`` of 24 um^2 each, and its
       regeneration devices are 4 um^2, once the latch was measured in the channel.
       A 20 kOhm resistor on each input hides the pair's input charge from the buffer.
     - ``latch`` with 12 samples at every corner, measuring the latch in the channel
       at the buffer's outputs (row ``latch_offset``, sigma at most 2 mV), the row
       ``offset_trimmed``, and the row ``search_code``, which holds the searched code
       within one code of the sample's best on its own DAC staircase.
   * - R4
     - The CMFB OTA sees only about a quarter of each y movement, because xcm follows
       ycm. A capacitor sized on the plan's loop model slewed for about 1 us, and the
       first trial was strobed 116 ns after reset, with y still near a rail.
     - serious
     - The compensation capacitor is sized from the Tian loop gain. ``trim_sar`` waits
       96 cycles (1.23 us) before its first trial.
     - ``loops`` prints ``cmfb_pm_deg`` and ``cmfb_ugf_mhz``. ``link`` starts from a
       1 us supply ramp with reset released at its end, and the row ``link_offset``
       holds its trimmed offset within 12 mV at every corner.
   * - R5
     - An NMOS mirror of ``iref`` can only sink current, but the Gm, TIA-stage, OTA and
       buffer tails need current sourced into their local NMOS diodes.
     - blocking
     - The constant-gm cell sources the tails' references through a PMOS mirror.
       ``iref`` feeds an NMOS diode whose mirrors source the OTA's branch through a
       PMOS mirror and sink the DAC's.
     - ``startup`` and ``startup_slow`` print every tail current at all five corners.
       The row ``startup_tails`` holds every tail at half its typical current or
       more after the 1 us ramp, and ``startup_end`` holds the end of that run
       within 2 mV of the operating point.
   * - R6
     - With ``half`` = 0 at both codes 7 and 8, the untrimmed offset carried a quarter
       of a DAC step.
     - minor
     - The untrimmed offset is the mean of code 7 with ``half`` = 0 and code 8 with
       ``half`` = 1, where the DAC's currents cancel.
     - A unit test of the DAC post-processing on a synthetic staircase with a known
       zero, in both half states.
   * - S1
     - The trim sets outp - outn to zero in the dark, and light then adds 0 to 20 uA in
       one direction only. A chip with +5 mV of residual offset sends zeros at +5 mV and
       ones near +80 mV, so a CDR input that slices at zero reads every bit as 1. The
       link bench slices at the mean, about 42 mV, and sees no error.
     - serious
     - Not fixed yet. The channel passes the average photocurrent to its output, so
       either the CDR removes the average or the channel needs an average-photocurrent
       cancellation loop.
     - ``link`` also slices at zero differential and prints ``bit_errors_at_zero``.
       The row ``slicing_at_zero`` is unmet and on the pending list.
   * - S2
     - If ``iref`` settles after reset is released, the search runs while the DAC and
       the CMFB OTA have no current, every decision agrees, and the code ends at 0 or
       15, about 34 mV of offset once ``iref`` arrives.
     - serious
     - The Ports section of the project's overview requires ``rst_n`` to rise only once
       both the supply and ``iref`` have settled.
     - ``trim_late`` brings ``iref`` up 0.5 us after the supply with reset 1 us later,
       and the row ``offset_late_iref`` holds the trimmed offset within 12 mV at every
       corner.
   * - S3
     - A 1 us supply ramp injects about 1.7 uA through the bias lines' capacitance,
       enough to start the beta multiplier even with a weak start-up branch. A 1 ms
       ramp injects 1.7 nA, and the bias can stay in its zero-current state.
     - serious
     - The start-up branch is sized to start the cell from rest.
     - ``startup_slow`` ramps the supply over 1 ms at every corner, and the row
       ``startup_slow_ramp`` fails unless every tail reaches half its typical current.
