Design review
=============

The plan was reviewed before design work from the specification and the plan alone, and a second review of the plan added one case on the benches. We keep each finding here with the fix that the design now carries and the bench that covers it. Benches named here are signoff benches in signoff/gazelle.toml. A row that is still open is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Transmission gates between 0.45 and 1.15 V do not conduct at ss, -20 C, 1.62 V.
     - blocks several rows at that corner
     - Every switch there is a bootstrapped NMOS (gazelle_bootswitch), the CMFB switches too.
     - switch_ron and switch_ron_change rows at every corner; settle, function and loop rows at ss_m20C_1v62
   * - 2
     - The track time constant left out the top-plate switch.
     - blocks function
     - Input plus top-plate Ron is held under 130 ohm at every corner.
     - switch_ron row; sizing report prints the time constant; function rows
   * - 3
     - Long PMOS cascodes put VBPC near 0 V and the folding pole near 100 MHz at ss, -20 C.
     - blocks hold_loop_pm
     - PMOS cascodes at L = 0.35 um with body on source.
     - loop and ota rows; sizing report prints VBPC and the folding pole
   * - 4
     - Settling counted 6 tau where 0.5 mV of a 0.5 V step needs 6.9 tau.
     - threatens settle
     - Crossover target of 85 MHz at ss, 85 C; the loop bench prints ugf_mhz. The design now crosses at 76 MHz at tt, under that target, because of the load added for noise (design notes, hold noise).
     - settle row at every corner; loop bench
   * - 5
     - Noise total was under-counted and left out flicker.
     - blocks noise
     - The noise bench prints kT/C, the flicker band (1 kHz to 1 MHz) and the thermal band. The OTA's thermal noise factor came out near 2.7, so the outputs carry more load than the budget to narrow the noise bandwidth (design notes, hold noise).
     - noise row
   * - 6
     - The folding node was spent twice, on gain and on the folding pole.
     - threatens ota_gain and hold_loop_pm
     - One budget for the folding node (short cascode); gain from the sources, the pair and the NMOS stack.
     - ota and loop rows
   * - 7
     - The boosted gate reaches Vin + 0.9 VDD; body effect moves Ron.
     - minor
     - Each boosted gate is held to VDD from its source and drain; input switches tie body to source.
     - device_stress row (open, edge glitches); switch_ron_change row
   * - 8
     - Every transient bench started from a singular operating point.
     - threatens sfdr, function and offset
     - .ic on outputs, CMC and top plates, CLK starts in track, 12 cycles before the first read, and no figure if the output common mode is then more than 5 mV from VCM.
     - every transient bench; startup row
   * - 9
     - CI time was under-counted.
     - threatens the CI limit
     - CPU per bench is recorded in the README; the planted fault aims at the track bench at typical.
     - CI wall time in the README
   * - 10
     - The function budget left out the settling residue.
     - minor
     - Function budget of 1.7 mV with 0.2 mV of residue.
     - function rows
   * - 11
     - The 0.5 pF loads stayed on the outputs through track, so each hold started from 0 V differential and the OTA made only half the step.
     - threatens settle and sfdr
     - The transient benches model the next stage (benches/next_stage.spice): its 0.5 pF per side connects in hold only and is precharged in track to the full-scale value opposite to the present input, a 1 V differential load step.
     - settle, sfdr, track, offset and stress benches
