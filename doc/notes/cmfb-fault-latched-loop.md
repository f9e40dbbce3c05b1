# Loop margin of a latched CMFB loop

With the CMFB OTA's inputs swapped, the common-mode loop is positive, and the operating point settles with the OTA driven to a rail. Around that point the Tian loop gain is 0.26 at DC (`loops` bench at tt on the patched copy, schematic) and never reaches 1, so the loop-margin measurement first stopped with an error, which gives no figure at all. Such a loop holds nothing, so the measurement now reports a margin of 0 deg for a loop whose gain stays below one (and no unity-gain frequency), and the planted fault fails the `cmfb_pm` row as it should.

With the average loop in the channel, the same fault at ss_cold left a loop gain of 0.95 at DC that rose over one further up, and the measurement stopped with an error ("does not exceed 1 at the lowest frequency"), which the fault check does not count as a catch (sign-off run of 2026-12-22). A loop whose gain at DC is below one but exceeds it elsewhere is now judged at its unity crossings, and one that is positive at DC gets a negative margin as before, so the fault fails `cmfb_pm` at every corner again (`signoff run signoff/rxfe.toml --only faults`).
