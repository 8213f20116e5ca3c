# gazelle-track

gazelle-track is a fully differential 20 MS/s flip-around sample-and-hold for SKY130, the input stage of a column-shared pipelined ADC in a CMOS image sensor readout. It tracks a 1 Vpp differential input on two 3 pF capacitors, flips them around its hold amplifier, and must settle to 0.5 mV within 20 ns of the hold edge into the 0.5 pF of the next stage. The hold amplifier is the gm/ID-sized NMOS-input folded-cascode OTA of "Design of Folded Cascode OTA in Different Regions of Operation through gm/ID Methodology", carried onto one 1.8 V supply with a switched-capacitor CMFB and bootstrapped switches. doc/port_note.rst records each change from the paper.

Every block is a hand-written ngspice subcircuit on nfet_01v8, pfet_01v8 and cap_mim_m3_1 in spice/. The core (the OTA with its CMFB) is also drawn by layout/gazelle_core.py, checked by DRC and LVS in signoff/core.toml, and every row of signoff/gazelle.toml runs on its extracted netlist. The other blocks stay schematic.

```
 CLK ─► gazelle_clockgen ─► P1 P1E P2 and complements ───────────────┐
                                                                     ▼
 INP ─► gazelle_bootswitch ─► BP ┐                        ┌────────────────────┐
                                 ├─ gazelle_sampler: Cs,  ┤ gazelle_core:      ├─► OUTP
 INN ─► gazelle_bootswitch ─► BN ┘  flip, top-plate and   │ gazelle_ota and    ├─► OUTN
                                    reset switches (XP XN)│ gazelle_cmfb (CMC) │
                                                          └────────────────────┘
 IREF ─► gazelle_bias ─► VBP VBPC VBNC VTAIL VX VCMB                       ▲ VCM
```

## Results

The extracted column is from one whole run, `signoff run signoff/gazelle.toml` by .ci/run on a clean clone of commit 68ce1be (17:51 to 19:09 UTC on 2026-12-25), in which the core is the netlist that signoff extracts from layout/gazelle_core.py (capacitance only) and every other block is its schematic. The schematic column is from one whole `signoff run` of the working tree at 16:45 to 17:10 UTC, before the layout key was set, with every block schematic and the core without its wire estimates, which left the schematic once the core was drawn. Between the two runs only the benches changed: the loop and noise benches now hold the boosted gates in .op, and the startup post averages the supply current over each cycle (the schematic startup figures are that post run again on the schematic run's waveforms). The same run judges every row at every corner. signoff/pending lists each row that is not met and each part that is not built yet.

| Row | Limit | Schematic, worst corner | Extracted core, worst corner | Status |
|---|---|---|---|---|
| settle | ≤ 0.5 mV | 0.498 mV at ss_m20C_1v62 | 0.066 mV at ss_m20C_1v62 | met |
| ota_gain | ≥ 62 dB | 63.3 dB at ss_085C_1v62 | 62.9 dB at ss_085C_1v62 | met |
| hold_loop_pm | ≥ 60° | 74.5° at ss_m20C_1v62 | 73.5° at ff_m20C_1v98 | met |
| sfdr | ≥ 58 dB | 71.1 dB at ss_m20C_1v62 | 78.2 dB at ss_085C_1v62 | met |
| noise | ≤ 180 uV, tt | 167.9 uV | 164.6 uV (kT/C 61.3, flicker band 23.2, thermal band 150.9) | met |
| offset | ±10 mV, mean ± 3σ, 30 samples | -1.81 to 2.07 mV | -1.97 to 2.61 mV | met |
| power | ≤ 1.0 mW, tt | 0.908 mW | 0.940 mW | met |
| function_typical | ≤ 2.0 mV, tt | 0.849 mV | 0.850 mV | met |
| function | ≤ 2.0 mV | 1.067 mV at ss_085C_1v62 | 1.073 mV at ss_085C_1v62 | met |
| cm_loop_pm | ≥ 45° | 83.3° at ss_m20C_1v62 | 85.7° at ss_085C_1v62 | met |
| startup | ≤ 5 us | 0.55 us at ss_085C_1v62 and ss_m20C_1v62 | 0.55 us at tt; no figure at the other three corners | unmet |
| model_agreement | ≤ 3 dB | no model yet | no model yet | unmet |
| settle_40msps (stretch) | ≤ 0.5 mV, tt | 0.405 mV | 0.006 mV | met |
| sfdr_66 (stretch) | ≥ 66 dB, tt | 108.6 dB | 100.8 dB | met |
| model_sfdr_4096 (stretch) | ≥ 58 dB | no model yet | no model yet | unmet |
| switch_ron (own row) | ≤ 130 Ω | 99.4 Ω at ss_085C_1v62 | schematic block | met |
| switch_ron_change (own row) | ≤ 5 Ω | 0.48 Ω at ss_085C_1v62 | schematic block | met |
| device_stress (own row) | ≤ 1.98 V | 2.203 V at ff_m20C_1v98 | 2.180 V at ff_m20C_1v98 | unmet |
| out_cm (own row) | ≤ 5 mV | 2.06 mV at ss_m20C_1v62 | 9.03 mV at ff_m20C_1v98 | unmet |
| out_cm_mismatch (own row) | ≤ 5 mV in each of 30 samples | 6.30 mV, 3 of 30 over | 5.36 mV, 4 of 30 over | unmet |
| hold_feedthrough (own row) | ≤ 0.05 mV | 0.0003 mV | 0.0007 mV | met |
| clock_p2_delay (own row) | ≤ 1.5 ns | 1.478 ns at ss_m20C_1v62 | schematic block | met |
| clock gaps, three rows (own rows) | 0.3 to 1.0 ns | 0.333 ns at ff_m20C_1v98 | schematic block | met |
| clock_p1e_lead (own row) | ≥ 0.2 ns | 0.220 ns at ff_m20C_1v98 | schematic block | met |
| core_gain (signoff/core.toml) | ≥ 62 dB | | 62.9 dB at ss_085C_1v62 | met |

The extracted core crosses the hold loop over at 96.7 MHz at tt and 81.8 MHz at ss_085C_1v62, and the common-mode loop at 29.6 MHz at tt. The common-mode rows are the open weak point: the switched-capacitor CMFB has no DC gain, so the output common mode carries the replicas' mismatch and a corner-dependent offset that grew once the core was extracted, and that offset also keeps the startup bench's common mode outside its 5 mV band at three corners. The switch_ron bench names the top-plate switch as the one with the least overdrive, 0.372 V at 1.15 V and ss_m20C_1v62 against a budget of 0.4 V, and gives the CMFB switches 2.8 to 4.8 kΩ at VCM.

The core is drawn by layout/gazelle_core.py (35 560 um², 148 by 241 um) and passes Magic's and KLayout's DRC and netgen's LVS in signoff/core.toml, which ended SIGNOFF PASS in the same clean run. doc/core_layout.png shows it, drawn by layout/core_png.py from the built GDS. doc/crossings.rst records the runs at the corner crossings outside CI.

![Layout of gazelle_core](doc/core_layout.png)

doc/track_tt.png shows the held samples of the track bench at tt against the input, drawn by benches/plot_track.py from a `signoff sim` run of the schematic of the first whole circuit, before this work. `make main` draws the same plot into build/ from the present circuit.

![Held samples against the input, schematic of the first circuit, tt](doc/track_tt.png)

Three faults are planted as [[fault]] entries and were caught in the same clean run. reset_on_hold_phase moves the output reset of the sampler onto P2, and function_typical fails. vbpc_replica_width_slip types the VBPC triode replica of the bias generator 61 um wide in place of 6.1 um, and ota_gain fails. pair_finger_wrong_side, in signoff/core.toml, draws one finger of the second input device on the first device's side, and LVS fails.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | signal, common mode at VCM, 1 Vpp differential full scale, through 200 Ω |
| OUTP, OUTN | out | held signal into 0.5 pF a side, common mode at VCM |
| CLK | in | 20 MS/s, high tracks, low holds, 0.5 ns edges |
| VCM | in | 0.80 V reference, loaded by capacitors and boost charge only |
| IREF | in | 10 uA into the IP |
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V |

Inner ports, beyond VDD and VSS:

| Cell | Ports |
|---|---|
| gazelle_sh | INP INN OUTP OUTN CLK VCM IREF |
| gazelle_clockgen | CLK P1 P1B P1E P1EB P2 P2B |
| gazelle_bootswitch | IN OUT PH PHB REF, parameters width and boost (boost capacitor side in um); gazelle_bootcell with estimated wire loads |
| gazelle_bootcell | IN OUT PH PHB REF TOP GATE BOTTOM ENABLE MID, the bare switch that the drawn core holds |
| gazelle_sampler | BP BN XP XN OUTP OUTN VX VCM P1 P1B P1E P1EB P2 P2B |
| gazelle_core | INP INN DP DN OUTP OUTN CMC VBP VBPC VBNC VTAIL VCM VCMB P1 P1B P2 P2B |
| gazelle_ota | INP INN OUTP OUTN CMC VBP VBPC VBNC VTAIL |
| gazelle_cmfb | OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B |
| gazelle_bias | IREF VBNC VBP VBPC VTAIL VX VCMB CMC (CMC in, for the servo that drives VCMB) |

DP and DN are the OTA outputs and OUTP and OUTN the CMFB side of the core. gazelle_sh joins them, and the hold fixture of the loop and noise benches keeps them apart to break both loops at the core's edge. REF is the node that the boost capacitor's bottom plate and the switch's p-well follow while the switch is on. It is IN for the input switches, the output for the flip and reset switches, and VCM for the top-plate and CMFB switches, so no floating node gives up boost charge. The p-well lies in its own deep n-well and sits on VSS while the switch is off.

## Use

The project needs ngspice, KLayout with its Python module, the SKY130 kit under $PDK_ROOT, Python 3 with pip, make, and `signoff`, the sign-off command installed on this machine, which runs Magic and netgen for DRC and LVS. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending.

```
make main    # Python packages and the core's layout, then the whole sample-and-hold at tt: function figures and build/track_tt.png
make test    # Python packages, gm/ID tables, sizing report, layout, pytest, then signoff run on each configuration
```

Both install numpy, scipy, matplotlib, pytest and klayout with pip first. `make layout` draws the core into build/layout/, `make plots` copies its picture to doc/core_layout.png, and `make crossings` runs the corner crossings of doc/crossings.rst outside CI.

.ci/run on a clean clone of commit 68ce1be with an empty HOME took 4666 s (78 minutes) of wall time on this machine's 8 cores, almost all of it in `signoff run` on the extracted core. signoff/core.toml ended SIGNOFF PASS. signoff/gazelle.toml ended SIGNOFF FAIL, because out_cm and startup failed on the extracted core and were not yet on signoff/pending at that commit; both are listed now, and .ci/run has not run again since. The extracted core makes the benches four to eight times slower than the schematic (the sfdr bench about 27 CPU minutes a corner), so the whole run would not fit CI's 120 minutes on a 2-core machine.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one block a file |
| layout/ | the klayout.db script of the core and its picture script |
| benches/ | ngspice decks, the post script and the plot of the main job |
| sizing/ | gm/ID sweep and the OTA sizing tool |
| signoff/ | configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| crossings/ | the configuration of the corner crossings, which CI does not run |
| tests/ | pytest, cases written for them, the planted faults |
| doc/ | port note, design review, design notes, crossings, sizing report and the plots |
