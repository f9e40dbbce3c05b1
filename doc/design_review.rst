Design review
=============

The plan of the receive front end was reviewed before any circuit was drawn, by
working concrete cases through it against the specification, with calculations from
the kit's model files and no simulation. A second review of the plan followed with
three more cases (S1 to S3). The average-photocurrent loop added to mend S1 had a review
of its own (L1 to L6), and a review of the built channel found the cases C1 to C10. Once
every row was met, a review of the channel as the front end of a real link found the cases
F1 to F13, a check of device stress in normal use found F14, and a reading of the results
against the pending list found F15. Each finding below keeps its failing case, how serious
it was, what was changed, and the bench, row or planted fault that now shows it. No
requirement was eased.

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
     - ``dc_cancel``, a slow loop that sinks the average photocurrent from ``pd`` once
       the search is done, so the eye is centred on zero differential.
     - ``link`` judges its bit errors, jitter and eye at zero differential, held at 0 by
       the row ``link`` at every corner.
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
   * - L1
     - A search that ends at -3 mV leaves the sink off after ``blank`` falls, so the
       integrator ramps to its rail in the dark and takes about 2 us per 0.3 V of windup
       to come back once light appears.
     - serious
     - A clamp holds the integrator's output at the sink's edge of conduction, in the
       dark as during ``blank``.
     - ``acquire`` (the DAC one step either side of the best code, 20 us of dark, then
       10 uA of light) and the row ``acquisition``, at most 6 us at every corner.
   * - L2
     - A first-order loop needs ln 19 time constants to bring 38 mV within 2 mV, 15.6 us
       at the planned 30 kHz floor of the cutoff.
     - serious
     - The cutoff is 100 to 250 kHz at every corner, with the integrator's gm set by a
       ``res_high_po`` degeneration so that it follows R C alone.
     - ``ac`` prints ``f_low_khz`` with 10 uA of light, held by the row ``low_cutoff``;
       ``acquire`` as for L1.
   * - L3
     - With ``pd`` at 0.6 V and 30 kOhm of degeneration the sink tops out near 15 uA,
       leaving up to 19 mV at the output.
     - serious
     - ``pd`` sits at the TIA's trip point, 0.94 V or more, and the sink is degenerated
       by about 9 kOhm.
     - ``light`` prints the output mean with 50 uA of steady light 100 mV below the
       supply, held within 2 mV by the row ``light_range``; ``noise`` runs at 10 uA.
   * - L4
     - The loop centres the eye on the integrator's own offset, which the search never
       trims. A latch-sized pair and 40 dB of gain left up to 8.8 mV.
     - serious
     - The integrator's input pair is 320 um^2 a side, and its gain is about 46 dB.
     - ``light`` with 10 uA of steady light in the 12-sample mismatch run at every corner,
       held to 12 mV by the row ``light_offset``.
   * - L5
     - The noise budget left out the integrator, whose input noise reaches the input as
       e_n f_u / (Zt f) below the loop's unity gain.
     - minor
     - The budget covers the whole loop, and ``noise`` runs with 10 uA of light as well as
       dark, the worse being the figure.
     - The row ``noise`` on ``noise.irn_ua``.
   * - L6
     - All the time added to ``link`` carried PRBS, so its CPU time grew at least three
       times.
     - minor
     - The light is held at its steady mean from ``done`` until 5.5 us later, then PRBS7
       runs with a 32-bit preamble before the two judged periods.
     - The CPU time of each bench at tt, in the project's overview.
   * - C1
     - At ss, 1.71 V, 85 C with the poly resistors low, the buffer tail sat 56 mV into
       triode and the TIA-stage tail had 12 mV, while ``headroom`` read -0.22 dB because
       the gain rose as the tail left saturation.
     - serious
     - R1 is 15% shorter, the TIA-stage and buffer tails are 1.5 times wider, and the
       buffer pair is 10 um wide, so the x common mode rises and the tails need less.
     - ``ac`` prints ``margin_min_mv``, held at 50 mV or more by the row
       ``saturation_margin``, and that crossing is the channel's own corner
       ``ss_hot_rlow``.
   * - C2
     - The output common mode ran from 0.89 V to 1.31 V across the corners, outside the
       CDR input range the overview then gave.
     - minor
     - The output range is given as 0.85 to 1.35 V, where the buffer's LVT diode loads
       put it at every corner.
     - ``ac`` prints ``out_cm_v``, held within 0.85 to 1.35 V by the row
       ``output_common_mode``.
   * - C3
     - ``link`` and ``trim_late`` ran with no mismatch, so the search always ended at
       code 7 and their offset rows passed even with a wrong first decision.
     - serious
     - ``link`` carries a dark current worth about +15 mV at the output and
       ``trim_late`` one worth about -15 mV, both within the DAC's reach.
     - The rows ``link_offset`` and ``offset_late_iref``.
   * - C4
     - Over the 60 trim samples, 34 ended on another code than the one the same sample's
       DAC staircase called best, and 17 outside half a step plus the latch's offset.
     - serious
     - A sample's mismatch draws follow the deck, so the latch bench had measured other
       latches than the search used. Measured in the channel, the latch's sigma was
       2.44 mV at ff_hot, mostly from its 0.6 um^2 regeneration pair. Those devices are
       now 4 um^2 and the input pair 24 um^2.
     - ``trim`` steps the same sample through its staircase after the search and prints
       ``code_error``, held at 1 step or less by the row ``search_code``; the row
       ``latch_offset`` judges the latch at each corner's output common mode.
   * - C5
     - At the res-low crossings the DAC step was 2.6 to 3.2 mV, a reach of about
       +-19 mV against an untrimmed 3 sigma of +-27 mV.
     - serious
     - None. The 12 samples at those crossings ended within 4.3 mV after the search.
       A three-sigma part would end about 6 mV past the last code at ss, -40 C with
       the poly low, still inside 12 mV. A larger unit current would put the step over
       8 mV at ss_hot, because the step follows the poly resistors and the unit current
       does not.
     - ``offset_trimmed`` and ``dac_step`` run once with 12 samples at the res-low
       crossings, recorded in that note.
   * - C6
     - ``dac_step`` bounds only the largest step, so a DAC with a negative step passed.
     - minor
     - A row on the smallest step.
     - The row ``dac_monotonic`` on ``dac.step_min_mv``.
   * - C7
     - ``startup`` compared each trace with its own final value, so it passed any
       operating point that stopped moving.
     - serious
     - The end of the fast ramp is judged against the operating point and by every
       bias-fed tail's current.
     - The rows ``startup_end`` and ``startup_tails``.
   * - C8
     - The loop, link and start-up post-processing scripts had no tests.
     - minor
     - Known-answer and garbled-input tests for each.
     - The measurement tests run by CI.
   * - C9
     - The Gm pair's p-well junction, the x nodes' wiring, the dummy TIA's own loop and
       the dummy's photodiode replica (in the channel netlist, out of LVS's sight) were
       not modelled.
     - minor
     - The core is drawn and simulated as its extraction, the replica capacitor is a leaf
       of its own, and ``loops`` opens the dummy TIA's loop too.
     - Every row with the core extracted; the row ``tia_dummy_pm``.
   * - C10
     - Pending rows for facts of the plan and the tool notes failed nothing.
     - minor
     - Removed; the facts are in the design notes.
     - The pending list, which holds only unmet rows and parts not built.
   * - F1
     - Only the benches blanked the photocurrent during the search. With 10 uA of PRBS7
       present at tt the search ended at code 11 instead of 10, and with another data
       phase it could reach code 15, about -21 mV, which a sink-only loop cannot remove
       in the dark.
     - serious
     - ``in_blank``, a PMOS switch between the pad and the main TIA's input that opens
       while ``blank`` is high, and one that steers the pad to a dump node held near the
       TIA's trip point, with an always-on copy at the dummy. No bench gates its light
       by ``blank``, and the fixed offsets of ``link`` and ``trim_late`` are currents
       behind the switch. The switch costs 12 to 13% of bandwidth against its own 5%
       target, which stays on the pending list (design note on input blanking).
     - ``link`` with its light on from the start of the supply ramp (row
       ``link_offset``), and ``trim_light`` with PRBS7 of 20 uA peak to peak throughout
       the search at every corner (row ``light_search_offset``).
   * - F2
     - The average loop's input resistors with its integrator's pair put a pole at
       1.57 MHz. At tt its margin is 80.8 deg at 10 uA but 68.1 deg at 50 uA, and the
       transimpedance rises by 1.1 dB near 0.67 MHz at 10 uA and 2.3 dB near 0.89 MHz at
       50 uA, which no row sees.
     - serious
     - Not yet made. Smaller input resistors move the pole above the loop's unity gain.
     - Open, on the pending list as ``dc_loop_under_light``.
   * - F3
     - The clamp lets the sink carry about 0.44 uA in the dark at tt and 1.9 uA at
       ff_hot, so the dark output moves by 2 mV and 7.7 mV when ``blank`` falls, and
       ``acquire`` takes its band about the run's own end, so removing the clamp passes.
     - serious
     - Not yet made. The clamp's point and the integrator's range are to keep the sink
       off in the dark at every corner.
     - Open, on the pending list as ``dc_loop_in_the_dark``.
   * - F4
     - A dead half-step cell left the search within one step instead of half, and every
       row passed (code error at most 1, offset under 12 mV).
     - serious
     - ``dac`` prints the half cell's shift as a share of the median step.
     - The row ``half_step`` (0.4 to 0.6 at every corner) and the planted fault
       ``half_cell_open``, the cell's source left unconnected, which fails it.
   * - F5
     - ``latch_offset`` judged sigma only, so a systematic latch offset of 6 mV passed.
     - serious
     - A row on the mean.
     - The row ``latch_mean_offset``, the mean of the 12 samples within 1 mV at every
       corner.
   * - F6
     - ``slicing_at_zero`` read the same figure as the row ``link`` once ``link`` was
       judged at zero differential.
     - minor
     - Removed.
     - The row ``link``.
   * - F7
     - The model with its gain doubled passed its bench (79.6 against 73.6 dBohm), and
       the bandwidth row compared the model with the AC data that its fit had read, so
       a reader that dropped the imaginary part moved the reference with the model.
     - serious
     - The reference transimpedance and bandwidth are ``.meas`` results of the model's
       own AC deck, read apart from the fit, and every column is read by name.
     - The rows ``model_transimpedance_error`` (within 0.5 dB) and ``model_bandwidth``.
   * - F8
     - The model's noise was fitted to 500 MHz, while the transistors' output noise to
       20 GHz was 1.50 mV rms at tt against the model's 1.0 mV. The sink's range and the
       latch's offset were constants.
     - serious
     - The noise is fitted at the output to 10 GHz, and the sink range and the latch's
       trip point are simulated at each corner.
     - The row ``model_noise`` (the model's output rms in Icarus within 10% of
       ``onoise_total``), and ``make model-params-check`` in CI, which compares the
       committed tt parameters with the sign-off run's fit.
   * - F9
     - ``blank`` falling one cycle before ``done`` and ``half`` falling one cycle late
       both passed the logic testbench and the reset test.
     - serious
     - The testbench checks at every edge that ``blank`` is the inverse of ``done``,
       that ``half`` falls on its own edge, and that the code holds in the cycle before
       each strobe. It prints the number of cases.
     - The planted faults ``blank_early`` and ``half_late``, both failing ``logic_bench``,
       and the row ``logic_cases``.
   * - F10
     - The flow's ``violations`` left out slew, capacitance and fanout violators, and its
       only DRC was the router's own count. Its port budgets count from the clock's
       source, not from the tree's arrival.
     - serious
     - The violators at both corners and the kit's KLayout deck on the routed GDS are
       counted, and the SDC sets a fanout limit. The port paths are also timed with their
       budgets moved by the tree's latency (design note on the trim logic's flow).
     - The rows ``flow_violations``, ``flow_tree_setup_slack`` and
       ``flow_tree_hold_slack``.
   * - F11
     - The datasheet gave tt for the flow's slack, which comes from the slow and fast
       corners, and its model, trim-logic and offset tables were typed by hand.
     - minor
     - Every table is written by ``doc/datasheet_table.py`` from the sign-off run, which
       names the flow's corner and each run's commit.
     - The generator's tests.
   * - F12
     - The Gm pair's p-well junction is only partly in the C-only extraction (26 fF of
       about 70 fF).
     - minor
     - The benches that simulate the extracted core add 44 fF from its source node to
       ``vdd``.
     - Every row with the core extracted, and ``core``.
   * - F13
     - Half of ``benches/`` was not benches: the testbenches of the trim logic and the
       model's fit lay beside the ngspice decks.
     - minor
     - The trim logic's testbenches are in ``rtl/tb/``, and the model, its fit, its
       decks and its own testbenches in ``model/``.
     - The project's overview names each folder.
   * - F14
     - Raising ``blank`` with the supply up took MK's gate below ground while MH lifted
       its drain: 2.37 to 2.72 V against 1.95 V.
     - serious
     - A NOR one-shot drives MK's gate from rail to rail.
     - The row ``blank_oxide``.
   * - F15
     - Peaking and the trimmed offset were given as met, but both fail once the average
       loop acts, under light and in the dark after the search.
     - serious
     - The README, datasheet and pending list say so.
     - Pending ``dc_loop_under_light`` and ``dc_loop_in_the_dark``.
