Design review
=============

The plan was reviewed before design work from the specification and the plan alone, and a second review of the plan added one case on the benches. The first whole circuit was then reviewed from its netlists, its waveforms and one clean run of every bench at the four corners, and the plan and the next work were read once more against it (findings 12 to 24). The drawn core and the plan of the MDAC stage were then reviewed from the clean run of commit 938ebce and from runs outside the CI corners (findings 27 to 34). Findings 28 to 32 belong to the stage, and its first cut carries their fixes. We keep each finding here with the fix that the design now carries and the bench that covers it. Benches named here are signoff benches in signoff/gazelle.toml, signoff/core.toml or, for the stage, signoff/front.toml. A row that is still open is listed in signoff/pending.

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
     - .ic on outputs, CMC and top plates, CLK starts in track and 12 cycles run before the first read. Every transient bench prints its figure with cm_error_mv beside it, and the out_cm rows hold that to 5 mV (finding 15).
     - every transient bench; startup, out_cm and out_cm_mismatch rows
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
   * - 12
     - Settling missed at ss, 85 C, 1.62 V (3.75 mV), with the crossover at 64.8 MHz after 1.05 pF per side was added for noise.
     - blocks settle
     - The extra load is gone, Cs is 3 pF (kT/C 56 uV), the tail carries 200 uA and each input device has 20 fingers. The hold loop crosses at 87 MHz at ss, 85 C on the schematic and 82 MHz on the extracted core, under the 85 MHz budget there, but the settle row is met at every corner on both (0.066 mV at worst extracted), and the noise stays under 180 uV at tt (design notes, corners and mismatch).
     - settle, loop and noise rows
   * - 13
     - VBPC did not track the corners, which left the high output's PMOS cascode in triode at ss, 85 C, and the ota bench read the gain at mid-scale only.
     - blocks settle; hid a gain miss
     - VBPC and VBNC come from diodes at the cascodes' own lengths on triode source and sink replicas. The ota bench reads the gain at 0 and ±0.5 V differential output and prints the least margin of every source, cascode and sink.
     - ota_gain and core_gain rows; ota bench
   * - 14
     - The input switches' p-well on IN forward-biased the drain junction in hold, and the held output moved 3.1 mV with the input's state.
     - blocks settle at 85 C; threatens sfdr
     - Every switch's p-well sits in its own deep n-well and is tied to the boost capacitor's bottom plate, which follows REF while the switch is on and sits on VSS while it is off.
     - hold_feedthrough and settle rows at every corner
   * - 15
     - The 5 mV common-mode refusal hid figures: 6 of 30 offset samples printed nothing, and a planted fault counted as an error.
     - blocks offset; a fault uncaught
     - The benches always print their figure and cm_error_mv. The 5 mV window is now the out_cm and out_cm_mismatch rows.
     - offset, out_cm and out_cm_mismatch rows; reset_on_hold_phase fault
   * - 16
     - The top-plate switch was the Ron outlier (96 ohm at ss, 85 C), and the track pair reached 136.8 ohm.
     - blocks switch_ron
     - The p-well follows the switch's REF while it is on, and the top-plate switch has a larger boost capacitor.
     - switch_ron row
   * - 17
     - device_stress was 2.27 V at ff, -20 C, 1.98 V, as the boost capacitor's bottom plate dipped below VSS at the on edge.
     - blocks device_stress
     - The gate is first raised from VDD, so the bottom plate is lifted before the capacitor gives up charge.
     - device_stress row
   * - 18
     - The clock generator's budgets gated nothing.
     - hid a timing miss
     - Rows of the project's own on CLK to P2, the three gaps and the P1E lead, at every corner. With the bench loaded by the real gates two gaps missed at ff, -20 C, and the delay chains were retrimmed.
     - clock rows
   * - 19
     - The least switch overdrive was 0.093 V at ss, -20 C, and the CMFB switches at VCM were 11 to 29 kohm.
     - threatens the CM loop at cold corners
     - The switch_ron bench prints each switch's least overdrive and names the worst switch. The flip switches are boosted from their own outputs, and the CMFB switches have a larger boost ratio (2.8 to 4.8 kohm at VCM). The top-plate switch keeps 0.372 V at 1.15 V and ss, -20 C (0.487 V at its real VX), which stands in signoff/pending.
     - switch_ron bench; out_cm and startup rows
   * - 20
     - The load, noise and slew budgets contradicted each other.
     - blocks noise and settle within the power row
     - Budgets re-derived and worked by hand in the design notes before simulation: about 1.7 pF of load, Cs 3 pF, a 200 uA tail, about 0.92 mW.
     - noise, settle, loop and power rows
   * - 21
     - At ss, 85 C, 1.62 V the held full scale left the cascodes at their saturation edge, and the least gain fell to about 63 dB.
     - threatens ota_gain, core_gain and sfdr
     - Margins set at ss, 85 C by the tracking replicas of finding 13, and the NMOS cascodes have twice the fingers. The least margin at ±0.5 V is printed by the ota bench at every corner.
     - ota bench; ota_gain and core_gain rows
   * - 22
     - The output common mode under mismatch cannot meet 5 mV in every sample by replica area within the power row.
     - blocks out_cm_mismatch
     - A 10 uA follower of CMC now drives VCMB, so the CMFB copies the CMC that balances the OTA, and the refresh capacitors are as large as the sense capacitors, so the common mode converges at about half its error a cycle. A passive integrator was tried first and cannot work (design notes). In the 30-sample run at tt on the extracted core (.ci/run on a clean clone of commit 3a2a495) the worst was 2.59 mV, where the sink replica had given 5.36 mV with 4 samples over.
     - out_cm_mismatch, out_cm and startup rows
   * - 23
     - The loop and noise benches could not run on the drawn core, whose extraction has no split between the OTA and the CMFB and renames inner nets.
     - blocks the loop rows on the extracted core
     - gazelle_core brings out DP and DN apart from OUTP and OUTN, gazelle_sh joins them, and the hold fixture instantiates gazelle_core. The ota bench reads its margins on a schematic copy of the OTA.
     - loop and noise benches; ota bench in signoff/core.toml
   * - 24
     - The circuit faults stop being caught once the core is drawn.
     - two caught circuit faults required
     - The circuit faults live in blocks that stay schematic, and the pair slip is a layout fault.
     - faults in signoff/gazelle.toml and signoff/core.toml
   * - 25
     - In hold the output common mode starts 53 mV low at ss, -20 C, and settles with a time constant of about 6 ns towards about +6.5 mV (hand-run copy of the offset bench on the extracted core). The reads 20 ns into hold see about 4 mV, and the startup bench's read at the end of hold gave 4.59 mV in the clean run of commit 3a2a495, within 0.41 mV of its band.
     - threatens out_cm and startup at ss, -20 C
     - Fixed at its cause (finding 33). Most of the dip at the hold edge came from the input switches, whose falling gates and p-wells pull the floating bottom plates down by about 0.17 V as they open, and that charge reaches the outputs at P2. A local inverter on P1 now lifts each bottom plate through 100 fF at the same edge, after the top plates have opened, so the sampled charge is untouched. The flip switches' boost charge was a smaller part, and a smaller flip boost capacitor moved the held common mode by only 0.26 mV (design notes, common-mode feedback).
     - out_cm and startup rows
   * - 26
     - At ss, -20 C the output common mode falls a second time as the hold step ends its slewing, to 76 mV under VCM at 12.5 ns into hold on the schematic of the present circuit (34 mV on the extracted core), and recovers only at about 20 ns. The held difference follows it: on the schematic it is 2.3 mV short at 15 ns and 0.516 mV short at 20 ns, so the bare schematic misses settle (0.516 mV) and out_cm (5.57 mV) at that corner, while the extracted core meets them (0.051 and 0.07 mV in the clean runs of commits 3a2a495 and 4eaedd4), because its dip is smaller and its common mode crosses VCM near the 20 ns read. The schematic figures are from one whole run of the present circuit with the core as its schematic, without wire loads (03:18 to 03:38 UTC on 2026-12-26).
     - threatens settle and out_cm at ss, -20 C; the extracted core meets them with about 5 ns of settling time to spare
     - Fixed. The cause was VBPC, which both cascode gates share: the folding node of the side whose cascode is cut off in slewing kicked it by -266 mV and then +202 mV through the cascodes' gate capacitance, and the +202 mV raised both folding nodes to 1.5 V and put both PMOS sources in triode, a common-mode event. VBPC is now held by 2 pF to VDD, which keeps the kick near 20 mV. On the schematic at ss, -20 C the schematic run of commit db57a5b named in the README gives settle 0.0026 mV (0.5164 before) and out_cm 0.92 mV (5.57 before), and the extracted core meets both at every corner.
     - settle and out_cm rows at ss_m20C_1v62; settle.dat of the settle bench
   * - 27
     - CI took 6815 s on 8 cores for commit 938ebce and 4098 s in a clean run with nothing else on the machine, against the specification's 30 minutes, and would not finish on a 2-core machine. The model bench ran twice (once under its fault), the ota bench fell back to transient operating points at ss, -20 C, and the extraction gave every finger its own device.
     - blocked every later landing
     - The track lag and its fault moved to a short lag bench. The ota bench starts its clock lines at their hold levels and bounds its servo, so every op converges. The tail, sources, cascodes and sinks have fewer, wider fingers (222 transistors in the extraction, was 396). The transient benches start with the CMFB near its steady state, run six warm-up cycles where the figure allows (twelve for track and sfdr), solve with KLU and take steps of up to 0.2 ns between edges. Start-up runs 3.5 us. The clean run of commit ca71b9c named in the README took 756 s of wall time and 44 minutes of CPU, and its longest run is the model bench at 413 s.
     - the README's CI table from the clean run
   * - 28
     - The stage's residue misses 1.0 mV at ss, 85 C with a 60 MHz crossover, and its noise line left Cin and Cp out of the sampled kT/C.
     - blocks stage_function
     - The stage's OTA is sized for a crossover of at least 75 MHz at ss, 85 C with β ≥ 0.42, and the noise and power lines are 210 uV and 0.6 mW. The first cut crossed over at 67.5 MHz at ss, 85 C, because its load is about 0.15 pF above the budget, and its tail went from 140 to 180 uA for 77 MHz. Its noise is 240 uV at tt, because the small pair's flicker noise had no line in the budget (design notes, MDAC stage), and that row stays open.
     - stage_function at every corner (chain bench); stage_loop_ugf and stage_loop_pm (stage_loop bench); stage_noise; stage_power
   * - 29
     - The stage's 66 dB gain had nothing behind it. A shorter pair costs 2 to 3 dB.
     - blocks stage_function at ss, 85 C
     - Sized for gain first: sources of 10.8/3.78 um, cascodes of 0.5 and 1 um with their own replicas (MVBPC, MVBNC), the pair for β. The tool estimates 75.1 dB at ss, 85 C, and the stage_ota bench, run on the stage's OTA at that corner before the rest of the stage was built, read 69.0 dB, then 69.44 dB with the MVBNC diode widened.
     - stage_ota_gain at every corner; stage_function
   * - 30
     - Comparators with a device-ratio threshold fail at ss, -20 C, and latched decisions let the selects act on a stale code.
     - blocks stage_function near a threshold
     - Each comparator samples OUTP and OUTN on four 1 um MIM units a side in P2E with its top plates reset to VCM, and takes its threshold from one more unit on the crossed references, so Vref/4 holds at any MIM corner. Its outputs return to undecided while P2E is high, and DONE gates the selects in the decoder. The lift widths also move the threshold (design notes).
     - comparator_threshold (30 samples); comparator_threshold_nominal and comparator_delay at every corner; the logic bench's late and undecided cycles
   * - 31
     - The stage's switches on the S/H's phases would slow CLK to P2, which has 28 ps left at ss, -20 C, and no row would see it.
     - threatens clock_p2_delay
     - The stage's phases P1S, P2S and their complements come from their own drivers behind one minimum gate on P1 and P2, and P2E from a NOR of CLK and P2B, so no stage is added to P2's timed rise. The P2 fall now waits for a delayed copy of clock_bar, so P2E leads it.
     - the clock rows in signoff/front.toml at every corner (clockgen bench with the stage's loads), with clock_p2e_lead and the stage's gaps
   * - 32
     - The CI budget had no figure per bench for the stage.
     - blocks landing the stage
     - signoff/front.toml runs the S/H's core as its schematic, the chain reads 17 samples from trough to crest after fourteen warm-up cycles, the front end's start-up runs 4.2 us, and the stage's faults are aimed at the Icarus bench, the comparator bench and the stage_ota bench.
     - the README's CI table
   * - 33
     - The hold common mode was not settled where out_cm read it: on the extracted core it dipped 25 to 34 mV about 10 ns into hold, crossed VCM near the 20 ns read and rested 4.8 to 9.5 mV above VCM for the rest of the stretched hold.
     - threatened settle, out_cm and the stage's input common mode
     - Fixed at its cause. The late dip was finding 26's VBPC kick, now held by 2 pF. The resting offset came from the servo, which follows the mean of CMC, and the dip at each hold edge from the input switches' turn-off charge pulled that mean down. The bottom-plate kick cancellation of finding 25 removes that dip. The settle bench also prints the worst distance of the common mode from VCM between the 20 ns read and the end of the 200 ns hold, held to 5 mV by out_cm_hold. In the clean run it is 0.90 to 2.22 mV at the four corners on the extracted core, and out_cm 0.34 to 1.93 mV.
     - out_cm and out_cm_hold at every corner; settle and out_cm at ss_m20C_1v62 with ``--schematic``; track and settle at the crossings (doc/crossings.rst)
   * - 34
     - The plot of ``make main`` was titled "schematic" while the track bench ran on the extracted core, and signoff's own lines say "met on the schematic" for runs that hold an extracted cell.
     - a false label on the main job's picture
     - The plot's title now names what the run simulated, read from the cells that signoff wrote into the run folder. The README says how signoff words such runs.
     - the README's Use section; the plot of ``make main`` (tests/test_plots.py)
