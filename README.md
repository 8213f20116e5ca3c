# gazelle-track

gazelle-track is a fully differential 20 MS/s flip-around sample-and-hold for SKY130, the input stage of a column-shared pipelined ADC in a CMOS image sensor readout. It tracks a 1 Vpp differential input on two 3 pF capacitors, flips them around its hold amplifier, and must settle to 0.5 mV within 20 ns of the hold edge into the 0.5 pF of the next stage. The hold amplifier is the gm/ID-sized NMOS-input folded-cascode OTA of "Design of Folded Cascode OTA in Different Regions of Operation through gm/ID Methodology", carried onto one 1.8 V supply with a switched-capacitor CMFB and bootstrapped switches. doc/port_note.rst records each change from the paper. doc/datasheet.rst is the datasheet, and model/gazelle_sh.sv is the real-number SystemVerilog model, whose parameters come from the circuit's own benches.

Every block is a hand-written ngspice subcircuit on nfet_01v8, pfet_01v8 and cap_mim_m3_1 in spice/. The core (the OTA with its CMFB) is also drawn by layout/gazelle_core.py, checked by DRC and LVS in signoff/core.toml, and every row of signoff/gazelle.toml runs on its extracted netlist. The other blocks stay schematic.

```
 CLK ─► gazelle_clockgen ─► P1 P1E P2 and complements ───────────────┐
                                                                     ▼
 INP ─► gazelle_bootswitch ─► BP ┐                        ┌────────────────────┐
                                 ├─ gazelle_sampler: Cs,  ┤ gazelle_core:      ├─► OUTP
 INN ─► gazelle_bootswitch ─► BN ┘  flip, top-plate and   │ gazelle_ota and    ├─► OUTN
                                    reset switches (XP XN)│ gazelle_cmfb (CMC) │
                                                          └────────────────────┘
 IREF ─► gazelle_bias ─► VBP VBPC VBNC VTAIL VX, VCMB from CMC            ▲ VCM
```

## Results

The extracted column is from one whole run, `signoff run signoff/gazelle.toml` by .ci/run on a clean clone of commit 4eaedd4 (started 03:35 UTC on 2026-12-26), in which the core is the netlist that signoff extracts from layout/gazelle_core.py (capacitance only) and every other block is its schematic. The schematic column is from one whole run of the same circuit with the core as its schematic and without wire loads, `signoff run signoff/gazelle.toml --only spec` on a copy of commit 914b67a (03:18 to 03:38 UTC the same day). In that copy signoff/gazelle.toml lists the core without its layout and parasitics keys and leaves gazelle_bootcell out of [library], and the decks no longer include gazelle_bootcell.spice, because with the cell both in [library] and in the core's schematic files signoff wrote its subcircuit into the netlist twice and ngspice refused it. The switch_ron and model benches gave no figure in that copy. signoff/pending lists each row that is not met and each part that is not built yet.

| Row | Limit | Schematic, worst corner | Extracted core, worst corner | Status on the extracted core |
|---|---|---|---|---|
| settle | ≤ 0.5 mV | 0.516 mV at ss_m20C_1v62, missed | 0.051 mV at ss_m20C_1v62 | met |
| ota_gain | ≥ 62 dB | 63.4 dB at ss_085C_1v62 | 62.9 dB at ss_085C_1v62 | met |
| hold_loop_pm | ≥ 60° | 74.5° at ss_m20C_1v62 | 73.5° at ff_m20C_1v98 | met |
| sfdr | ≥ 58 dB | 70.6 dB at ss_m20C_1v62 | 77.5 dB at ss_085C_1v62 | met |
| noise | ≤ 180 uV, tt | 167.7 uV (kT/C 61.2, flicker band 22.9, thermal band 154.5) | 164.5 uV (kT/C 61.3, flicker band 23.2, thermal band 150.9) | met |
| offset | ±10 mV, mean ± 3σ, 30 samples | -2.68 to 2.90 mV | -2.71 to 2.69 mV | met |
| power | ≤ 1.0 mW, tt | 0.894 mW | 0.925 mW | met |
| function_typical | ≤ 2.0 mV, tt | 0.846 mV | 0.850 mV | met |
| function | ≤ 2.0 mV | 1.065 mV at ss_085C_1v62 | 1.072 mV at ss_085C_1v62 | met |
| cm_loop_pm | ≥ 45° | 84.1° at ss_m20C_1v62 | 86.4° at ss_085C_1v62 | met |
| startup | ≤ 5 us | 1.25 us at ss_m20C_1v62 | 1.75 us at ss_m20C_1v62 | met |
| model_agreement | ≤ 3 dB, tt | no figure (not run in the copy) | 2.13 dB (transistors 101.25 dB, model 99.12 dB) | met |
| settle_40msps (stretch) | ≤ 0.5 mV, tt | 0.454 mV | 0.019 mV | met |
| sfdr_66 (stretch) | ≥ 66 dB, tt | 107.1 dB | 101.3 dB | met |
| model_sfdr_4096 (stretch) | ≥ 58 dB, tt | no figure (not run in the copy) | 99.1 dB | reported |
| switch_ron (own row) | ≤ 130 Ω | no figure (not run in the copy) | 99.4 Ω at ss_085C_1v62 (schematic block) | met |
| switch_ron_change (own row) | ≤ 5 Ω | no figure (not run in the copy) | 0.48 Ω at ss_085C_1v62 (schematic block) | met |
| device_stress (own row) | ≤ 1.98 V | 2.079 V at ff_m20C_1v98, missed (also 1.9801 V at ss_m20C_1v62, missed) | 2.053 V at ff_m20C_1v98 | unmet |
| out_cm (own row) | ≤ 5 mV | 5.57 mV at ss_m20C_1v62, missed | 4.12 mV at ff_m20C_1v98 | met |
| out_cm_mismatch (own row) | ≤ 5 mV in each of 30 samples | 2.02 mV, none over | 2.59 mV, none over | met |
| hold_feedthrough (own row) | ≤ 0.05 mV | 0.0014 mV | 0.0008 mV | met |
| clock_p2_delay (own row) | ≤ 1.5 ns | 1.472 ns at ss_m20C_1v62 | 1.472 ns at ss_m20C_1v62 (schematic block) | met |
| clock gaps, three rows (own rows) | 0.3 to 1.0 ns | 0.331 ns at ff_m20C_1v98 | 0.331 ns at ff_m20C_1v98 (schematic block) | met |
| clock_p1e_lead (own row) | ≥ 0.2 ns | 0.218 ns at ff_m20C_1v98 | 0.218 ns at ff_m20C_1v98 (schematic block) | met |
| model_sfdr (own row) | ≥ 58 dB, tt | no figure (not run in the copy) | 99.1 dB | met |
| model_track_lag (own row) | ≤ 1.0 ns, tt | no figure (not run in the copy) | 0.78 ns | met |
| core_gain (signoff/core.toml) | ≥ 62 dB | | 62.9 dB at ss_085C_1v62 | met |

The schematic misses settle and out_cm at ss_m20C_1v62 where the extracted core meets them. At that corner the output common mode dips a second time as the hold step ends its slewing, to 76 mV under VCM at 12.5 ns into hold on the schematic and 34 mV on the extracted core, and drags the held difference with it; the extracted core's common mode crosses VCM near the 20 ns read. So the settle row at ss, -20 C rests on the layout's capacitance. Hand-run copies with ideal flip switches, flip switches boosted from VCM, smaller flip boost capacitors or a higher VX left the dip in place (design review, finding 26; doc/design_notes.rst). It stands in signoff/pending as hold_cm_recovery.

The extracted core crosses the hold loop over at 96.7 MHz at tt and 81.8 MHz at ss_085C_1v62, and the common-mode loop at 25.5 MHz at tt. A common-mode servo in the bias generator drives VCMB from CMC, so the switched-capacitor CMFB copies the gate voltage that balances the OTA rather than a replica's, and the output common mode stays within 2.6 mV of VCM in every mismatch sample. Its weak point is the hold phase at ss_m20C_1v62, where the common mode starts 53 mV low and reaches about 4.6 mV above VCM by the end of hold (design review, finding 25). device_stress stays open after three recorded attempts, because the clock generator's drivers pass the rails by 50 to 60 mV at ff, which a 1.98 V limit at a 1.98 V supply does not allow. The switch_ron bench names the top-plate switch as the one with the least overdrive, 0.372 V at 1.15 V and ss_m20C_1v62 against a budget of 0.4 V.

The core is drawn by layout/gazelle_core.py (36 974 um², 154 by 240 um) and passes Magic's and KLayout's DRC and netgen's LVS in signoff/core.toml, which ended SIGNOFF PASS in the same clean run. doc/core_layout.png shows it, drawn by layout/core_png.py from the built GDS. doc/crossings.rst records the runs at the six corner crossings outside CI: the clock generator, switch, OTA, loop and startup benches meet every row at each of them on the extracted core.

![Layout of gazelle_core](doc/core_layout.png)

doc/curve_track.png shows the held samples of the track bench at tt against the input, drawn by doc/plots.py from the same clean run. `make main` draws the same kind of plot into build/ from the present circuit.

![Held samples against the input, extracted core, tt](doc/curve_track.png)

Four faults are planted as [[fault]] entries. reset_on_hold_phase moves the output reset of the sampler onto P2, and function_typical must fail. vbpc_replica_width_slip types the VBPC triode replica of the bias generator 61 um wide in place of 6.1 um, and ota_gain must fail. input_switch_width_slip types both input switches 3 um wide in place of 30 um, and the model's track lag must cross its row. pair_finger_wrong_side, in signoff/core.toml, draws one finger of the second input device on the first device's side, and LVS must fail. In the clean run named above every fault was caught: reset_on_hold_phase gave function_typical 484.4 mV, vbpc_replica_width_slip gave ota_gain 50.3 to 51.7 dB at the four corners, input_switch_width_slip gave a model track lag of 1.485 ns, and pair_finger_wrong_side failed LVS on the widths of the two input devices (78.75 and 71.25 um against 75 um).

## Real-number model

model/gazelle_sh.sv is a real-valued SystemVerilog model of the sample-and-hold for Icarus Verilog. It tracks through Ron(v) of the input and top-plate switches against Cs and the 200 Ω source, samples at the P1E edge, and holds through the flip-around loop with the OTA's gain A(vout) over the held range, a two-pole response from the loop's crossover and phase margin, slew limiting, the offset and a term even in the held sample. The `model` command bench of signoff/gazelle.toml extracts every parameter at tt from block benches on the transistors (benches/model.py and benches/model/), runs the transistors' 64-sample tone and the model's, and prints their SFDR difference and the model's SFDR over 4096 samples. In the clean run its SFDR on the 64-sample tone was 99.12 dB against the transistors' 101.25 dB, 2.13 dB apart, and `make model` runs it alone in about 2 minutes. The datasheet lists the parameters, and doc/design_notes.rst records what sets the transistors' SFDR.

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

Both install numpy, scipy, matplotlib, pytest and klayout with pip first. .ci/run also installs Icarus Verilog with apt where it is missing. `make model` runs the real-number model alone on the parameters that the model bench extracted at tt (model/parameters_tt.txt) and prints its SFDR on the 64-sample tone and over 4096 samples. `make layout` draws the core into build/layout/. `make plots` copies the layout's picture to doc/core_layout.png and draws the datasheet's curves and tables from a whole run in build/signoff/gazelle (or the run given by SHEET_RUN). `make crossings` runs the corner crossings of doc/crossings.rst outside CI.

.ci/run on a clean clone of commit 4eaedd4 with an empty HOME, started at 03:35 UTC on 2026-12-26 on this machine's 8 cores, passed: pytest (100 tests), signoff/core.toml (SIGNOFF PASS), and signoff/gazelle.toml with SIGNOFF OPEN, whose one failing row, device_stress, is on signoff/pending, and with every planted fault caught. `make test` took 6801 s of wall time, against an aim of 30 minutes; for part of its first hour up to three single-bench runs shared the machine with it. A second .ci/run on a clean clone of commit f61231b, which changed only documents and added one pending line, started at 05:30 UTC with nothing else on the machine, ended the same way with the same figures (spec check 4809 s, faults 1728 s) and took 6815 s. The spec check took 4866 s and the fault runs 1608 s, of which the model bench, run once in the spec check and again under input_switch_width_slip, takes about 40 CPU minutes each time on one core. The extracted core makes the benches about three times slower than the schematic (the sfdr bench at tt took 1621 s in the clean run and 507 s in the schematic run named above), since the extraction gives every finger its own device, so the whole run would not fit CI's 120 minutes on a 2-core machine.

## CI time

doc/cpu.py writes the time of every run of a signoff output folder, a row a bench and a column a corner, from the run folders' file times. Each run is one ngspice thread, so on a machine with a free core for every worker its wall time is its CPU time.

The table below is from `.ci/run` on a clean clone of commit ebc17c6 with an empty HOME (11:09 to 12:35 UTC on 2026-12-26), before the benches were shortened. It took 5167 s of wall time on 8 cores. Other simulations of ours shared the machine for most of it, so its run times are up to about twice their CPU times. The spec check of signoff/gazelle.toml took 3671 s and its faults 1336 s.

| Spec check, s | tt_027C_1v80 | ss_085C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 | all corners |
|---|---|---|---|---|---|
| clockgen | 23 | 28 | 34 | 30 | 116 |
| loop | 114 | 126 | 169 | 111 | 520 |
| model | 1332 |  |  |  | 1332 |
| noise | 112 |  |  |  | 112 |
| offset | 6868 in 30 runs, longest 311 |  |  |  | 6868 |
| ota | 104 | 114 | 312 | 182 | 712 |
| settle | 510 in 2 runs, longest 354 | 180 | 189 | 165 | 1044 |
| sfdr | 1229 | 1150 | 1275 | 1213 | 4867 |
| startup | 755 | 665 | 882 | 877 | 3180 |
| stress | 323 | 319 | 302 | 263 | 1207 |
| switch_ron | 15 | 16 | 15 | 17 | 63 |
| track | 726 | 663 | 720 | 816 | 2925 |

Spec check: 22945 s in 69 runs; longest run 1332 s (model at tt_027C_1v80).
Fault input_switch_width_slip: 1334 s in 1 runs; longest run 1334 s (model at tt_027C_1v80).
Fault reset_on_hold_phase: 648 s in 1 runs; longest run 648 s (track at tt_027C_1v80).
Fault vbpc_replica_width_slip: 1039 s in 4 runs; longest run 529 s (ota at ss_m20C_1v62).

| Spec check, s | tt_027C_1v80 | ss_085C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 | all corners |
|---|---|---|---|---|---|
| ota | 116 | 71 | 126 | 117 | 430 |

Spec check: 430 s in 4 runs; longest run 126 s (ota at ss_m20C_1v62).

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one block a file |
| layout/ | the klayout.db script of the core and its picture script |
| benches/ | ngspice decks, the post script, the plot of the main job and the model bench with its block decks |
| model/ | the real-number SystemVerilog model, its Icarus testbench and the parameters that `make model` uses |
| sizing/ | gm/ID sweep and the OTA sizing tool |
| signoff/ | configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| crossings/ | the configuration of the corner crossings, which CI does not run |
| tests/ | pytest, cases written for them, the planted faults |
| doc/ | datasheet with its curves, table and plot scripts, port note, design review, design notes, crossings and sizing report |
