# gazelle-track

gazelle-track is the front end of a column-shared pipelined ADC in a CMOS image sensor readout, for SKY130 at 20 MS/s: a fully differential flip-around sample-and-hold and the 1.5-bit MDAC stage that follows it on the same folded-cascode OTA, with its sub-ADC and its synthesised decoder. The sample-and-hold tracks a 1 Vpp differential input on two 3 pF capacitors, flips them around its hold amplifier, and must settle to 0.5 mV within 20 ns of the hold edge into the 0.5 pF of the next stage. That 0.5 pF is the stage's sampling network. The stage samples the held output while the sample-and-hold holds, decides its code at ±Vref/4 with two comparators, and amplifies its residue 2·Vin - D·Vref while the sample-and-hold tracks. The hold amplifier is the gm/ID-sized NMOS-input folded-cascode OTA of "Design of Folded Cascode OTA in Different Regions of Operation through gm/ID Methodology", carried onto one 1.8 V supply with a switched-capacitor CMFB and bootstrapped switches, and the stage's amplifier is the same circuit sized anew for the stage's feedback factor. doc/port_note.rst records each change from the paper. doc/datasheet.rst is the sample-and-hold's datasheet, and model/gazelle_sh.sv is its real-number SystemVerilog model, whose parameters come from the circuit's own benches.

Every analog block is a hand-written ngspice subcircuit on nfet_01v8, pfet_01v8 and cap_mim_m3_1 in spice/. The sample-and-hold's core (its OTA with its CMFB) is also drawn by layout/gazelle_core.py, checked by DRC and LVS in signoff/core.toml, and every row of signoff/gazelle.toml runs on its extracted netlist. The stage's decoder and output register are synthesisable SystemVerilog in logic/, mapped by Yosys onto sky130_fd_sc_hd (`make logic`), and every transient bench of the stage runs that gate netlist on the kit's own cell netlists. signoff/front.toml holds the whole front end, with the sample-and-hold's core as its schematic, and the stage's rows. The stage is a first cut on the schematic: it is not drawn, its logic is not placed and routed, and it has no real-number model yet (signoff/pending).

```
 CLK ─► gazelle_clockgen ─► P1 P1E P2 (S/H), P1S P2S P2E (stage), and complements ─────────────┐
                                                                                              ▼
 INP ─► gazelle_bootswitch ─► gazelle_sampler ─► gazelle_core ─► OUTP ─► gazelle_mdac ─────────────────► RESP
 INN ─► gazelle_bootswitch ─►   (Cs 3 pF)         (OTA, CMFB) ─► OUTN ─►   gazelle_mdac_sc (Cs, Cf) ───► RESN
                                                                           gazelle_mdac_ota, gazelle_cmfb, gazelle_mdac_servo
                                                                           gazelle_comparator ×2 (±Vref/4) ─► HI LO DONE
                                                                           gazelle_mdac_logic ─► SEL, D1 D0 ERR
 IREF ─► gazelle_bias ─► VBP VBPC VBNC VTAIL VX VCMB (S/H), MVBPC MVBNC MVX (stage)     VCM VREFP VREFN ▲
```

## Results

The extracted column is from one whole run, `signoff run signoff/gazelle.toml` by .ci/run on a clean clone of commit db57a5b with an empty HOME (13:08 to 13:22 UTC on 2026-12-26; the later clean run of ca71b9c under CI time gave the same figure in every row), in which the core is the netlist that signoff extracts from layout/gazelle_core.py (capacitance only) and every other block is its schematic. The schematic column is from one run of every bench of the same commit with the core as its schematic and without wire loads, `signoff sim signoff/gazelle.toml BENCHES --schematic -j 8` in the same clone (13:23 to 13:30 UTC). signoff words the rows of both runs "met on the schematic", also where the core is extracted. signoff/pending lists each row that is not met and each part that is not built yet.

| Row | Limit | Schematic, worst corner | Extracted core, worst corner | Status on the extracted core |
|---|---|---|---|---|
| settle | ≤ 0.5 mV | 0.0061 mV at ss_085C_1v62 | 0.0067 mV at ss_085C_1v62 | met |
| ota_gain | ≥ 62 dB | 64.2 dB at ss_085C_1v62 | 64.2 dB at ss_085C_1v62 | met |
| hold_loop_pm | ≥ 60° | 75.1° at ss_m20C_1v62 | 74.3° at ss_m20C_1v62 | met |
| sfdr | ≥ 58 dB | 76.7 dB at ss_085C_1v62 | 77.3 dB at ss_085C_1v62 | met |
| noise | ≤ 180 uV, tt | 165.8 uV | 162.8 uV | met |
| offset | ±10 mV, mean ± 3σ, 30 samples | -2.64 to 2.48 mV | -2.35 to 2.44 mV | met |
| power | ≤ 1.0 mW, tt | 0.909 mW | 0.940 mW | met |
| function_typical | ≤ 2.0 mV, tt | 0.864 mV | 0.868 mV | met |
| function | ≤ 2.0 mV | 1.088 mV at ss_085C_1v62 | 1.097 mV at ss_085C_1v62 | met |
| cm_loop_pm | ≥ 45° | 85.0° at ss_m20C_1v62 | 85.7° at ss_m20C_1v62 | met |
| startup | ≤ 5 us | 1.20 us at ss_m20C_1v62 | 1.40 us at ss_m20C_1v62 | met |
| model_agreement | ≤ 3 dB, tt | 0.47 dB | 1.10 dB (transistors 102.03 dB, model 103.13 dB) | met |
| settle_40msps (stretch) | ≤ 0.5 mV, tt | 0.325 mV | 0.203 mV | met |
| sfdr_66 (stretch) | ≥ 66 dB, tt | 101.9 dB | 106.1 dB | met |
| model_sfdr_4096 (stretch) | ≥ 58 dB, tt | 104.4 dB | 103.1 dB | reported |
| switch_ron (own row) | ≤ 130 Ω | 99.4 Ω at ss_085C_1v62 | 99.4 Ω at ss_085C_1v62 (schematic block) | met |
| switch_ron_change (own row) | ≤ 5 Ω | 0.48 Ω at ss_085C_1v62 | 0.48 Ω (schematic block) | met |
| device_stress (own row) | ≤ 1.98 V | 2.080 V at ff_m20C_1v98, missed | 2.057 V at ff_m20C_1v98 | unmet |
| out_cm (own row) | ≤ 5 mV | 3.34 mV at ff_m20C_1v98 | 1.93 mV at ff_m20C_1v98 | met |
| out_cm_mismatch (own row) | ≤ 5 mV in each of 30 samples | 2.30 mV, none over | 1.60 mV, none over | met |
| out_cm_hold (own row) | ≤ 5 mV from the 20 ns read to the end of a 200 ns hold | 3.35 mV at ff_m20C_1v98 | 2.22 mV at ss_085C_1v62 | met |
| hold_feedthrough (own row) | ≤ 0.05 mV | 0.0008 mV | 0.0009 mV | met |
| clock_p2_delay (own row) | ≤ 1.5 ns | 1.472 ns at ss_m20C_1v62 | 1.472 ns (schematic block) | met |
| clock gaps, three rows (own rows) | 0.3 to 1.0 ns | 0.331 ns at ff_m20C_1v98 | 0.331 ns (schematic block) | met |
| clock_p1e_lead (own row) | ≥ 0.2 ns | 0.218 ns at ff_m20C_1v98 | 0.218 ns (schematic block) | met |
| model_sfdr (own row) | ≥ 58 dB, tt | 104.4 dB | 103.1 dB | met |
| model_track_lag (own row) | ≤ 1.0 ns, tt | 0.78 ns | 0.78 ns | met |
| core_gain (signoff/core.toml) | ≥ 62 dB | | 64.2 dB at ss_085C_1v62 | met |

The clean run of commit 8d35f21 (14:13 to 14:27 UTC), whose clockgen bench also counts the gate of the new kick inverter on P1, gave the P1 to P2 gap 0.329 ns, the P2 to P1 gap 0.879 ns and the P1E lead 0.220 ns, all met, and every other row as in the run of db57a5b.

The hold common mode is mended at its cause. VBPC, which both PMOS cascodes share, was kicked by -266 and +202 mV through their gate capacitance as a folding node collapsed and recovered in slewing, and the +202 mV put both PMOS sources in triode: a common-mode dip of 76 mV at ss, -20 C that dragged the held difference with it on the schematic. VBPC is now held by 2 pF to VDD. The input switches' turn-off charge, which pulled both bottom plates down by about 0.17 V and reached the outputs at the hold edge, is cancelled by a local inverter that lifts the bottom plates through 100 fF at the same edge, so the common-mode servo no longer averages a dip into the held common mode. The settle bench now also reads the common mode from the 20 ns read to the end of its 200 ns hold (out_cm_hold), and the core's schematic meets settle and out_cm at ss_m20C_1v62 (design review, findings 25, 26 and 33; doc/design_notes.rst).

Against the clean run of commit 938ebce, two margins shrank by more than a tenth. The power at tt rose from 0.925 to 0.940 mW, of which about 13 uW is the kick cancellation's inverter driving 0.2 pF at 20 MS/s, so 60 uW of its 75 uW margin is left. The stretch row settle_40msps rose from 0.019 to 0.203 mV at tt: runs of the settle bench at tt before and after the finger change gave 0.037 and 0.203 mV, so the wider fingers moved the 11 ns read, which still lies in the step's last time constants, and it stays under its 0.5 mV goal. Every other met row kept at least nine tenths of its margin, and device_stress, unmet after three recorded attempts, reads 2.057 V against 2.053 V before.

The extracted core crosses the hold loop over at 92.9 MHz at tt and 79.5 MHz at ss_085C_1v62, and the common-mode loop at 26.5 MHz at tt. device_stress stays open after three recorded attempts, because the clock generator's drivers pass the rails by 50 to 60 mV at ff, which a 1.98 V limit at a 1.98 V supply does not allow. The switch_ron bench names the top-plate switch as the one with the least overdrive, 0.372 V at 1.15 V and ss_m20C_1v62 against a budget of 0.4 V.

The core is drawn by layout/gazelle_core.py (46 497 um², 154 by 301 um) with fewer, wider fingers in the tail, sources, cascodes and sinks and the input pair in a 2 by 2 common centroid, and passes Magic's and KLayout's DRC and netgen's LVS in signoff/core.toml, which ended SIGNOFF PASS in the same clean run. doc/core_layout.png shows it, drawn by layout/core_png.py from the built GDS. doc/crossings.rst records the runs at the six corner crossings outside CI.

![Layout of gazelle_core](doc/core_layout.png)

doc/curve_track.png shows the held samples of the track bench at tt against the input, drawn by doc/plots.py from the same clean run. `make main` draws the same kind of plot into build/ from the present circuit, titled with what the run simulated.

![Held samples against the input, extracted core, tt](doc/curve_track.png)

Four faults are planted as [[fault]] entries. reset_on_hold_phase moves the output reset of the sampler onto P2, and function_typical must fail. vbpc_replica_width_slip types the VBPC triode replica of the bias generator 108 um wide in place of 10.8 um, and ota_gain must fail. input_switch_width_slip types both input switches 3 um wide in place of 30 um, and the model's track lag on the lag bench must cross its row. pair_finger_wrong_side, in signoff/core.toml, draws one finger of the second input device on the first device's side, and LVS must fail. In the clean run named above every fault was caught: reset_on_hold_phase gave function_typical 486.5 mV, vbpc_replica_width_slip gave ota_gain 49.4 to 51.9 dB at the four corners, input_switch_width_slip gave a track lag of 1.485 ns, and pair_finger_wrong_side failed LVS on the widths of the two input devices (78.75 and 71.25 um against 75 um).

## Real-number model

model/gazelle_sh.sv is a real-valued SystemVerilog model of the sample-and-hold for Icarus Verilog. It tracks through Ron(v) of the input and top-plate switches against Cs and the 200 Ω source, samples at the P1E edge, and holds through the flip-around loop with the OTA's gain A(vout) over the held range, a two-pole response from the loop's crossover and phase margin, slew limiting, the offset and a term even in the held sample. The `model` command bench of signoff/gazelle.toml extracts every parameter at tt from block benches on the transistors (benches/model.py and benches/model/), runs the transistors' 64-sample tone and the model's, and prints their SFDR difference and the model's SFDR over 4096 samples. The `lag` command bench (benches/lag.py) runs only the switch deck and the model's track, and prints the model's track lag. In the clean run the model's SFDR on the 64-sample tone was 103.13 dB against the transistors' 102.03 dB, 1.10 dB apart, and `make model` runs the model alone on model/parameters_tt.txt in about a minute. The datasheet lists the parameters, and doc/design_notes.rst records what sets the transistors' SFDR.

## Ports

The front end is gazelle_front, and gazelle_sh is the sample-and-hold alone with the same ports up to OUTP and OUTN.

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | signal, common mode at VCM, 1 Vpp differential full scale, through 200 Ω |
| RESP, RESN | out | the stage's residue 2·Vin - D·Vref into 0.25 pF a side, valid at the end of the amplify phase (CLK high), common mode at VCM |
| D1, D0, ERR | out | the stage's code, 10, 01 and 00 for D = +1, 0 and -1, registered on CLK's fall at the end of the amplify phase; ERR flags HI without LO or a missing decision (then D = 0) |
| CLK | in | 20 MS/s, high tracks (the stage amplifies), low holds (the stage samples), 0.5 ns edges |
| RSTN | in | low clears the stage's register and holds its selects off |
| VCM | in | 0.80 V reference, loaded by capacitors and boost charge only |
| VREFP, VREFN | in | 1.05 and 0.55 V, Vref = 0.5 V, from a reference buffer of about 20 Ω |
| IREF | in | 10 uA into the IP |
| VDD, VDDM, VSS | supply | 1.62 to 1.98 V for the sample-and-hold, the clock and bias generators (VDD) and the stage (VDDM), 0 V |

gazelle_sh has INP, INN, OUTP, OUTN (held signal into 0.5 pF a side), CLK, VCM, IREF, VDD and VSS.

Inner ports, beyond VDD and VSS:

| Cell | Ports |
|---|---|
| gazelle_front | INP INN RESP RESN D1 D0 ERR CLK RSTN VCM VREFP VREFN IREF, and VDDM |
| gazelle_sh | INP INN OUTP OUTN CLK VCM IREF |
| gazelle_clockgen | CLK P1 P1B P1E P1EB P2 P2B P1S P1SB P2S P2SB P2E P2EB |
| gazelle_bootswitch | IN OUT PH PHB REF, parameters width and boost (boost capacitor side in um); gazelle_bootcell with estimated wire loads |
| gazelle_bootcell | IN OUT PH PHB REF TOP GATE BOTTOM ENABLE MID, the bare switch that the drawn core holds |
| gazelle_sampler | BP BN XP XN OUTP OUTN VX VCM P1 P1B P1E P1EB P2 P2B |
| gazelle_core | INP INN DP DN OUTP OUTN CMC VBP VBPC VBNC VTAIL VCM VCMB P1 P1B P2 P2B |
| gazelle_ota, gazelle_mdac_ota | INP INN OUTP OUTN CMC VBP VBPC VBNC VTAIL |
| gazelle_cmfb | OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B, parameters sense and refresh (capacitor sides in um, 20 by default) |
| gazelle_bias | IREF VBNC VBP VBPC VTAIL VX VCMB CMC MVBPC MVBNC MVX (CMC in, for the servo that drives VCMB) |
| gazelle_mdac | INP INN RESP RESN D1 D0 ERR CLK RSTN VCM VREFP VREFN VBP VTAIL MVBPC MVBNC MVX P1S P1SB P2S P2SB P2E P2EB |
| gazelle_mdac_sc | INP INN XP XN OUTP OUTN VREFP VREFN VCM MVX SEL_UP SEL_MID SEL_DN P1S P1SB P2S P2SB P2E P2EB |
| gazelle_mdac_servo | CMC MVCMB VTAIL VCM P1S P1SB |
| gazelle_comparator | INP INN VREFP VREFN VCM VR P2E P2EB OUT OUTB DONE (VR, the top plates' reset level, is VCM in the stage) |
| gazelle_mdac_logic | HI LO DONE_HI DONE_LO P1 CLK RSTN SEL_UP SEL_MID SEL_DN D1 D0 ERR |

P1S, P2S and their complements are the stage's copies of P1 and P2 from its own drivers. P2E is high with P2 and falls on CLK's rise, ahead of P2, so the stage's top plates and the comparators sample while the sample-and-hold still holds. The second comparator takes VREFN on its VREFP port and VREFP on its VREFN port, so its threshold is -Vref/4.

DP and DN are the OTA outputs and OUTP and OUTN the CMFB side of the core. gazelle_sh joins them, and the hold fixture of the loop and noise benches keeps them apart to break both loops at the core's edge. REF is the node that the boost capacitor's bottom plate and the switch's p-well follow while the switch is on. It is IN for the input switches, the output for the flip and reset switches, and VCM for the top-plate and CMFB switches, so no floating node gives up boost charge. The p-well lies in its own deep n-well and sits on VSS while the switch is off.

## Use

The project needs ngspice, KLayout with its Python module, Yosys, Icarus Verilog, the SKY130 kit under $PDK_ROOT with the stock flow's platform files under $FLOW_HOME (for the don't-use list of the cells), Python 3 with pip, make, and `signoff`, the sign-off command installed on this machine, which runs Magic and netgen for DRC and LVS. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending.

```
make main    # Python packages, the core's layout and the stage's logic, then at tt the sample-and-hold (function figures, build/track_tt.png) and the whole front end (chain bench)
make test    # Python packages, gm/ID tables, sizing report, layout, logic, pytest, then signoff run on each configuration
```

Both install numpy, scipy, matplotlib, pytest and klayout with pip first. .ci/run also installs Icarus Verilog with apt where it is missing. `make model` runs the real-number model alone on the parameters that the model bench extracted at tt (model/parameters_tt.txt) and prints its SFDR on the 64-sample tone and over 4096 samples. `make layout` draws the core into build/layout/. `make logic` synthesises logic/gazelle_mdac_logic.sv with Yosys onto sky130_fd_sc_hd, without the flow platform's don't-use cells, and logic/spice_netlist.py writes its gate netlist for ngspice into build/logic/, each cell instanced by port name against the kit's .subckt line and followed by the kit's own cell netlists. `make plots` copies the layout's picture to doc/core_layout.png and draws the datasheet's curves and tables from a whole run in build/signoff/gazelle (or the run given by SHEET_RUN). `make crossings` runs the corner crossings of doc/crossings.rst outside CI.

signoff's own lines read "met on the schematic" or "missed on the schematic" for every row of signoff/gazelle.toml, also where the core in the run is its extraction. In signoff/front.toml every cell, the core included, runs as its schematic. Its closing note "Schematic of ..." lists the cells that ran as schematics, so a run in which gazelle_core is missing from that list simulated the extracted core.

## CI time

doc/cpu.py writes the time of every run of a signoff output folder, a row a bench and a column a corner, from the run folders' file times. Each run is one ngspice thread, so on a machine with a free core for every worker its wall time is its CPU time.

.ci/run on a clean clone of commit ca71b9c with an empty HOME, started at 13:38 UTC on 2026-12-26 on this machine's 8 cores with nothing else of ours running, passed: pytest (121 tests), signoff/core.toml (SIGNOFF PASS) and signoff/gazelle.toml with SIGNOFF OPEN, whose one failing row, device_stress, is on signoff/pending, with every planted fault caught. It took 756 s of wall time, against the specification's 30 minutes, and 44.4 minutes of CPU for everything that it ran (`times` at its end). The spec check of signoff/gazelle.toml took 619 s and its faults 78 s; tables, sizing, layout, pytest and signoff/core.toml took the rest. Every row gave the same figure as in the run of db57a5b that the results above come from. A last clean run, of commit 8d35f21 at 14:13 UTC, passed the same way in 842 s of wall time.

| Spec check, s | tt_027C_1v80 | ss_085C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 | all corners |
|---|---|---|---|---|---|
| clockgen | 11 | 12 | 12 | 13 | 48 |
| lag | 5 |  |  |  | 5 |
| loop | 18 | 14 | 16 | 18 | 66 |
| model | 413 |  |  |  | 413 |
| noise | 24 |  |  |  | 24 |
| offset | 406 in 30 runs, longest 15 |  |  |  | 406 |
| ota | 18 | 16 | 19 | 28 | 81 |
| settle | 27 in 2 runs, longest 14 | 14 | 15 | 15 | 71 |
| sfdr | 124 | 123 | 130 | 127 | 504 |
| startup | 77 | 76 | 83 | 80 | 317 |
| stress | 29 | 27 | 28 | 30 | 115 |
| switch_ron | 6 | 6 | 6 | 6 | 23 |
| track | 71 | 70 | 79 | 75 | 295 |

Spec check: 2368 s in 70 runs; longest run 413 s (model at tt_027C_1v80).
Fault input_switch_width_slip: 6 s in 1 runs; longest run 6 s (lag at tt_027C_1v80).
Fault reset_on_hold_phase: 75 s in 1 runs; longest run 75 s (track at tt_027C_1v80).
Fault vbpc_replica_width_slip: 83 s in 4 runs; longest run 30 s (ota at ff_m20C_1v98).

| Spec check, s | tt_027C_1v80 | ss_085C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 | all corners |
|---|---|---|---|---|---|
| ota | 18 | 16 | 20 | 27 | 80 |

Spec check: 80 s in 4 runs; longest run 27 s (ota at ff_m20C_1v98).

The critical path is the model bench (413 s in this run: 110 s of block decks, 247 s of the transistors' tone and 56 s of the model), the longest single run. The other 69 runs of the spec check sum to 1955 s, about 4 minutes on 8 cores, so the spec check ends when the model bench does, and the faults add 78 s. The runs of both configurations and the faults sum to 2612 s, about 22 minutes of wall time on a 2-core machine.

The table below is from `.ci/run` on a clean clone of commit ebc17c6 (11:09 to 12:35 UTC on 2026-12-26), before the benches were shortened. It took 5167 s of wall time on 8 cores. Other simulations of ours shared the machine for most of it, so its run times are up to about twice their CPU times. The spec check of signoff/gazelle.toml took 3671 s and its faults 1336 s.

| Spec check, CPU s | tt_027C_1v80 | ss_085C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 | all corners |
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

Spec check: 22945 CPU s in 69 runs; longest run 1332 s (model at tt_027C_1v80).
Fault input_switch_width_slip: 1334 CPU s in 1 runs; longest run 1334 s (model at tt_027C_1v80).
Fault reset_on_hold_phase: 648 CPU s in 1 runs; longest run 648 s (track at tt_027C_1v80).
Fault vbpc_replica_width_slip: 1039 CPU s in 4 runs; longest run 529 s (ota at ss_m20C_1v62).

| Spec check, CPU s | tt_027C_1v80 | ss_085C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 | all corners |
|---|---|---|---|---|---|
| ota | 116 | 71 | 126 | 117 | 430 |

Spec check: 430 CPU s in 4 runs; longest run 126 s (ota at ss_m20C_1v62).

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one block a file |
| layout/ | the klayout.db script of the core and its picture script |
| benches/ | ngspice decks, the post script, the plot of the main job, the model bench with its block decks and the lag bench |
| model/ | the real-number SystemVerilog model, its Icarus testbench and the parameters that `make model` uses |
| sizing/ | gm/ID sweep and the OTA sizing tool |
| signoff/ | configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| crossings/ | the configuration of the corner crossings, which CI does not run |
| tests/ | pytest, cases written for them, the planted faults |
| doc/ | datasheet with its curves, table and plot scripts, the run-time table script, port note, design review, design notes, crossings and sizing report |
