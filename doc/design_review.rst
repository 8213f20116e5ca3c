Design review
=============

The plan was reviewed before design work from the specification and the plan alone, and a second review of the plan added one case on the benches. The first whole circuit was then reviewed from its netlists, its waveforms and one clean run of every bench at the four corners, and the plan and the next work were read once more against it (findings 12 to 24). We keep each finding here with the fix that the design now carries and the bench that covers it. Benches named here are signoff benches in signoff/gazelle.toml or signoff/core.toml. A row that is still open is listed in signoff/pending.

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
     - Not fixed. By hand, most of the dip is the charge that the flip switches draw from the outputs as their boost capacitors' bottom plates rise from VSS to the outputs (about 130 fC a side against about 1.7 pF). A hand-run copy of the settle bench on the schematic at ss, -20 C with ideal 89 ohm flip switches took the dip 3 ns into hold from -32 to -12 mV, so the flip switches' charge is about two thirds of it (finding 26 has the later, larger dip). The servo follows the mean of CMC, which that dip pulls below its value late in hold, and the sense capacitors carry the change of CMC between track and hold into the held common mode about 1.5 times over. Sensing the held output common mode itself, or drawing the flip switches' boost charge from elsewhere, would take out both.
     - out_cm and startup rows
   * - 26
     - At ss, -20 C the output common mode falls a second time as the hold step ends its slewing, to 76 mV under VCM at 12.5 ns into hold on the schematic of the present circuit (34 mV on the extracted core), and recovers only at about 20 ns. The held difference follows it: on the schematic it is 2.3 mV short at 15 ns and 0.516 mV short at 20 ns, so the bare schematic misses settle (0.516 mV) and out_cm (5.57 mV) at that corner, while the extracted core meets them (0.051 and 0.07 mV in the clean runs of commits 3a2a495 and 4eaedd4), because its dip is smaller and its common mode crosses VCM near the 20 ns read. The schematic figures are from one whole run of the present circuit with the core as its schematic, without wire loads (03:18 to 03:38 UTC on 2026-12-26).
     - threatens settle and out_cm at ss, -20 C; the extracted core meets them with about 5 ns of settling time to spare
     - Not fixed. A hand-run copy of the settle bench at ss, -20 C with inner nodes saved shows the folding nodes rising from 1.334 to 1.502 V at 12.5 ns, so the PMOS sources keep 0.12 V, the tail node falling from 0.291 to 0.242 V, and the top plates' common mode following the output's down through the sampling capacitors (1.065 to 0.984 V). Ideal 89 ohm flip switches (0.296 mV), flip switches boosted from VCM (0.300 mV) a smaller flip boost capacitor (0.534 mV) and a higher VX (0.325 mV) leave the second dip at -70 to -77 mV, so it is the OTA's own large-signal common-mode response, not the switches' charge or the tail's headroom. More headroom on the PMOS sources at ss, -20 C, or a faster common-mode path than the sinks' 3.4 pF on CMC, would attack it; both change the drawn core.
     - settle and out_cm rows at ss_m20C_1v62; settle.dat of the settle bench
