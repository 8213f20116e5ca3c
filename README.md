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

Every figure below is from one run of .ci/run on a clean clone of commit eab8401 with an empty HOME (18:47 to 19:12 UTC on 2026-12-26), which runs `signoff run` on signoff/core.toml, signoff/front.toml and signoff/gazelle.toml in turn. signoff/gazelle.toml simulates every row of the sample-and-hold on the netlist that signoff extracts from layout/gazelle_core.py (capacitance only), with every other block as its schematic. signoff/front.toml holds the whole front end, the sample-and-hold's core included, as schematics, since the stage's reference is the sample-and-hold's own held output. The model rows come from the real-number model. signoff words every row "met on the schematic" or "missed on the schematic", also where the core is extracted, and the Netlist column says what ran. signoff/pending lists each row that is not met and each part that is not built yet.

| Row | Configuration | Limit | Worst figure, corner (range over corners) | Netlist | Status |
|---|---|---|---|---|---|
| settle | signoff/gazelle.toml | ≤ 0.5 mV | 0.0071 mV at ss_085C_1v62 (0.0002 to 0.0071) | extracted core | met |
| ota_gain | signoff/gazelle.toml | ≥ 62 dB | 64.16 dB at ss_085C_1v62 (64.16 to 70.07) | extracted core | met |
| hold_loop_pm | signoff/gazelle.toml | ≥ 60 deg | 74.30 deg at ss_m20C_1v62 (74.30 to 74.98) | extracted core | met |
| sfdr | signoff/gazelle.toml | ≥ 58 dB | 77.18 dB at ss_085C_1v62 (77.18 to 105.9) | extracted core | met |
| noise | signoff/gazelle.toml | ≤ 180 uV, tt | 162.8 uV at tt_027C_1v80 | extracted core | met |
| offset | signoff/gazelle.toml | -10 to 10 mV, mean ± 3σ, 30 samples | -2.307 to 2.503 mV | extracted core | met |
| power | signoff/gazelle.toml | ≤ 1 mW, tt | 0.9879 mW at tt_027C_1v80 | extracted core | met |
| function_typical | signoff/gazelle.toml | ≤ 2 mV, tt | 0.8685 mV at tt_027C_1v80 | extracted core | met |
| function | signoff/gazelle.toml | ≤ 2 mV | 1.095 mV at ss_085C_1v62 (0.7005 to 1.095) | extracted core | met |
| cm_loop_pm | signoff/gazelle.toml | ≥ 45 deg | 85.75 deg at ss_m20C_1v62 (85.75 to 87.06) | extracted core | met |
| startup | signoff/gazelle.toml | ≤ 5 us | 1.399 us at ss_m20C_1v62 (0.8993 to 1.399) | extracted core | met |
| model_agreement | signoff/gazelle.toml | ≤ 3 dB, tt | 1.996 dB at tt_027C_1v80 | model against the extracted core | met |
| settle_40msps | signoff/gazelle.toml | ≤ 0.5 mV, tt, stretch | 0.2003 mV at tt_027C_1v80, 40 MS/s | extracted core | met (stretch) |
| sfdr_66 | signoff/gazelle.toml | ≥ 66 dB, tt, stretch | 105.9 dB at tt_027C_1v80 | extracted core | met (stretch) |
| model_sfdr_4096 | signoff/gazelle.toml | ≥ 58 dB, tt, stretch | 103.1 dB at tt_027C_1v80 | model, on parameters from the extracted core | met (stretch) |
| switch_ron (own row) | signoff/gazelle.toml | ≤ 130 ohm | 99.35 ohm at ss_085C_1v62 (33.48 to 99.35) | schematic block | met |
| switch_ron_change (own row) | signoff/gazelle.toml | ≤ 5 ohm | 0.4818 ohm at ss_085C_1v62 (0.05996 to 0.4818) | schematic block | met |
| device_stress (own row) | signoff/gazelle.toml | ≤ 1.98 V | 2.067 V at ff_m20C_1v98 (1.900 to 2.067) | extracted core | unmet |
| out_cm (own row) | signoff/gazelle.toml | ≤ 5 mV | 1.863 mV at ff_m20C_1v98 (0.2985 to 1.863) | extracted core | met |
| out_cm_mismatch (own row) | signoff/gazelle.toml | ≤ 5 mV, each of 30 samples | 2.035 mV at tt_027C_1v80 sample 21 (0.015 to 2.035) | extracted core | met |
| out_cm_hold (own row) | signoff/gazelle.toml | ≤ 5 mV | 2.294 mV at ss_085C_1v62 (0.8469 to 2.294) | extracted core | met |
| hold_feedthrough (own row) | signoff/gazelle.toml | ≤ 0.05 mV | 0.0009 mV at tt_027C_1v80 (0.0001 to 0.0009) | extracted core | met |
| clock_p2_delay (own row) | signoff/gazelle.toml | ≤ 1.5 ns | 1.473 ns at ss_m20C_1v62 (0.7094 to 1.473) | schematic block | met |
| clock_gap_p1_p2 (own row) | signoff/gazelle.toml | 0.3 to 1 ns | 0.3292 ns at ff_m20C_1v98 (0.3292 to 0.6842) | schematic block | met |
| clock_gap_p2_p1 (own row) | signoff/gazelle.toml | 0.3 to 1 ns | 0.8802 ns at ss_m20C_1v62 (0.4375 to 0.8802) | schematic block | met |
| clock_gap_p2_p1e (own row) | signoff/gazelle.toml | 0.3 to 1 ns | 0.3561 ns at ff_m20C_1v98 (0.3561 to 0.73) | schematic block | met |
| clock_p1e_lead (own row) | signoff/gazelle.toml | ≥ 0.2 ns | 0.2202 ns at ff_m20C_1v98 (0.2202 to 0.442) | schematic block | met |
| model_sfdr (own row) | signoff/gazelle.toml | ≥ 58 dB, tt | 103.1 dB at tt_027C_1v80 | model, on parameters from the extracted core | met |
| model_track_lag (own row) | signoff/gazelle.toml | ≤ 1 ns, tt | 0.7797 ns at tt_027C_1v80 | model, on parameters from the extracted core | met |
| core_gain | signoff/core.toml | ≥ 62 dB | 64.16 dB at ss_085C_1v62 (64.16 to 70.07) | extracted core | met |
| stage_function_typical | signoff/front.toml | ≤ 1 mV, tt | 0.2557 mV at tt_027C_1v80 | schematic | met |
| stage_function | signoff/front.toml | ≤ 1 mV | 0.3439 mV at ss_085C_1v62 (0.2216 to 0.3439) | schematic | met |
| stage_loop_pm | signoff/front.toml | ≥ 60 deg | 62.15 deg at ss_m20C_1v62 (62.15 to 66.05) | schematic | met |
| stage_cm_loop_pm | signoff/front.toml | ≥ 45 deg | 91.54 deg at ff_m20C_1v98 (91.54 to 100.2) | schematic | met |
| front_startup | signoff/front.toml | ≤ 5 us | 2.249 us at ss_m20C_1v62 (1.649 to 2.249) | schematic | met |
| comparator_threshold | signoff/front.toml | -62.5 to 62.5 mV, mean ± 3σ, 30 samples | -33.31 to 34.98 mV | schematic | met |
| logic_bench | signoff/front.toml | ≤ 0 count, tt | 0 count at tt_027C_1v80 | RTL and gate netlist, Icarus | met |
| logic_reset | signoff/front.toml | ≤ 0 count, tt | 0 count at tt_027C_1v80 | RTL and gate netlist, Icarus | met |
| flow_route | signoff/front.toml | ≤ 0 count, tt | not measured |  | not built |
| flow_setup | signoff/front.toml | ≥ 0 ns, tt | not measured |  | not built |
| flow_hold | signoff/front.toml | ≥ 0 ns, tt | not measured |  | not built |
| stage_model_agreement | signoff/front.toml | ≤ 0.5 mV, tt | not measured |  | not built |
| stage_ota_gain (own row) | signoff/front.toml | ≥ 66 dB | 69.70 dB at ss_085C_1v62 (69.70 to 77.10) | schematic | met |
| stage_power (own row) | signoff/front.toml | ≤ 0.6 mW, tt | 0.5426 mW at tt_027C_1v80 | schematic | met |
| stage_out_cm (own row) | signoff/front.toml | ≤ 5 mV | 4.382 mV at ff_m20C_1v98 (2.764 to 4.382) | schematic | met |
| stage_loop_ugf (own row) | signoff/front.toml | ≥ 75 MHz | 76.98 MHz at ss_085C_1v62 (76.98 to 108.6) | schematic | met |
| stage_noise (own row) | signoff/front.toml | ≤ 210 uV, tt | 240.3 uV at tt_027C_1v80 | schematic | unmet |
| comparator_threshold_nominal (own row) | signoff/front.toml | ≤ 20 mV | 2.188 mV at tt_027C_1v80 (1.062 to 2.188) | schematic | met |
| comparator_delay (own row) | signoff/front.toml | ≤ 1 ns | 0.8456 ns at ss_m20C_1v62 (0.3453 to 0.8456) | schematic | met |
| clock_p2_delay (own row) | signoff/front.toml | ≤ 1.5 ns | 1.473 ns at ss_m20C_1v62 (0.7093 to 1.473) | schematic | met |
| clock_gap_p1_p2 (own row) | signoff/front.toml | 0.3 to 1 ns | 0.3292 ns at ff_m20C_1v98 (0.3292 to 0.6842) | schematic | met |
| clock_gap_p2_p1 (own row) | signoff/front.toml | 0.3 to 1 ns | 0.8802 ns at ss_m20C_1v62 (0.4375 to 0.8802) | schematic | met |
| clock_gap_p2_p1e (own row) | signoff/front.toml | 0.3 to 1 ns | 0.3562 ns at ff_m20C_1v98 (0.3562 to 0.73) | schematic | met |
| clock_p1e_lead (own row) | signoff/front.toml | ≥ 0.2 ns | 0.2202 ns at ff_m20C_1v98 (0.2202 to 0.442) | schematic | met |
| clock_p2e_lead (own row) | signoff/front.toml | ≥ 0.2 ns | 0.239 ns at ff_m20C_1v98 (0.239 to 0.5224) | schematic | met |
| clock_gap_p1s_p2e (own row) | signoff/front.toml | ≥ 0.3 ns | 0.519 ns at ff_m20C_1v98 (0.519 to 1.082) | schematic | met |
| clock_gap_p1s_p2s (own row) | signoff/front.toml | 0.3 to 1 ns | 0.3189 ns at ff_m20C_1v98 (0.3189 to 0.6923) | schematic | met |
| clock_gap_p2s_p1s (own row) | signoff/front.toml | 0.3 to 1 ns | 0.8885 ns at ss_085C_1v62 (0.4277 to 0.8885) | schematic | met |

The stage does its job at every corner on the schematic: each of the 17 residues of the chain bench, from the sine's trough to its crest through both thresholds, lies within 0.34 mV of 2·Vin - D·Vref, where Vin is the sample-and-hold's held output at P2E's fall and D the code that the stage's own logic registered. Its noise is over the 210 uV line, because the flicker noise of its small input pair had no line in the budget (doc/design_notes.rst, MDAC stage), and the stage's layout, its logic's flow and its real-number model are not built yet. stage_noise is an estimate from .noise in the amplify phase plus the sampled kT/C, since ngspice has no periodic noise analysis.

Against the clean run of commit db57a5b, before the stage, three figures of the sample-and-hold moved by more than a tenth of their margin. Its power at tt rose from 0.940 to 0.988 mW against 1.0 mW: about 26 uW for the stage's three replica branches in the bias generator and about 21 uW for the stage's phase drivers in the clock generator, which the sample-and-hold alone also carries, unloaded. model_agreement reads 2.00 dB against 1.10 dB: the model's SFDR on the 64-sample tone is 103.13 dB as before and the transistors' 105.13 dB against 102.03 dB, a change at the level of the numerical spurs of a tone above 100 dB (doc/design_notes.rst, Testbenches). device_stress, unmet after three recorded attempts, reads 2.067 V against 2.057 V. The P2 fall now waits for a delayed copy of clock_bar so that P2E leads it, and every clock row keeps its figure within 2 ps.

The core is drawn by layout/gazelle_core.py (46 497 um², 154 by 301 um) with fewer, wider fingers in the tail, sources, cascodes and sinks and the input pair in a 2 by 2 common centroid, and passes Magic's and KLayout's DRC and netgen's LVS in signoff/core.toml, which ended SIGNOFF PASS in the same clean run. doc/core_layout.png shows it, drawn by layout/core_png.py from the built GDS. doc/crossings.rst records the runs at the six corner crossings outside CI, made on commit db57a5b before the stage and its clock generator changes, and not repeated since.

![Layout of gazelle_core](doc/core_layout.png)

doc/curve_track.png shows the held samples of the track bench at tt against the input, drawn by doc/plots.py from the same clean run. `make main` draws the same kind of plot into build/ from the present circuit, titled with what the run simulated.

![Held samples against the input, extracted core, tt](doc/curve_track.png)

Seven faults are planted as [[fault]] entries, each a patch that signoff applies to a copy. reset_on_hold_phase moves the output reset of the sampler onto P2, and function_typical must fail. vbpc_replica_width_slip types the VBPC triode replica of the bias generator 108 um wide in place of 10.8 um, and ota_gain must fail. input_switch_width_slip types both input switches 3 um wide in place of 30 um, and the model's track lag on the lag bench must cross its row. pair_finger_wrong_side, in signoff/core.toml, draws one finger of the second input device on the first device's side, and LVS must fail. In signoff/front.toml, logic_selects_swapped swaps SEL_UP and SEL_DN in the decoder, and logic_bench must fail; comparator_threshold_cap_slip types one comparator threshold capacitor 2 um wide in place of 1 um, and comparator_threshold_nominal must fail; mvbpc_replica_width_slip types the stage's MVBPC triode replica 108 um wide, and stage_ota_gain must fail. In the clean run named above every fault was caught: function_typical read 486.6 mV, ota_gain 49.4 to 51.9 dB, the track lag 1.485 ns, LVS failed on the widths of the two input devices (78.75 and 71.25 um against 75 um), logic_bench counted 1608 failed checks, the comparator's threshold sat 119.3 to 127.9 mV from Vref/4, and the stage's OTA gain fell to 57.5 to 59.6 dB.

## Real-number model

model/gazelle_sh.sv is a real-valued SystemVerilog model of the sample-and-hold for Icarus Verilog. It tracks through Ron(v) of the input and top-plate switches against Cs and the 200 Ω source, samples at the P1E edge, and holds through the flip-around loop with the OTA's gain A(vout) over the held range, a two-pole response from the loop's crossover and phase margin, slew limiting, the offset and a term even in the held sample. The `model` command bench of signoff/gazelle.toml extracts every parameter at tt from block benches on the transistors (benches/model.py and benches/model/), runs the transistors' 64-sample tone and the model's, and prints their SFDR difference and the model's SFDR over 4096 samples. The `lag` command bench (benches/lag.py) runs only the switch deck and the model's track, and prints the model's track lag. In the clean run named under Results the model's SFDR on the 64-sample tone was 103.13 dB against the transistors' 105.13 dB, 2.00 dB apart, and `make model` runs the model alone on model/parameters_tt.txt in about a minute. The datasheet lists the parameters, and doc/design_notes.rst records what sets the transistors' SFDR.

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

.ci/run on a clean clone of commit eab8401 with an empty HOME, started at 18:47 UTC on 2026-12-26 on this machine's 8 cores with nothing else of ours running, passed in 1467 s of wall time against the specification's 30 minutes, with 111 minutes of CPU for everything that it ran (`times` at its end): pytest (174 tests), signoff/core.toml with SIGNOFF PASS, and signoff/front.toml and signoff/gazelle.toml with SIGNOFF OPEN, every failing row on signoff/pending and every planted fault caught. The spec checks took 433 s (front) and 781 s (gazelle) of wall time and their faults 66 and 104 s; layout, tables, sizing, logic, pytest and signoff/core.toml took the rest. The tables give each configuration's runs in seconds.

signoff/core.toml:

| Spec check, s | tt_027C_1v80 | ss_085C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 | all corners |
|---|---|---|---|---|---|
| ota | 23 | 20 | 26 | 32 | 101 |

Spec check: 101 s in 4 runs; longest run 32 s (ota at ff_m20C_1v98).

signoff/front.toml:

| Spec check, s | tt_027C_1v80 | ss_085C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 | all corners |
|---|---|---|---|---|---|
| chain | 217 | 206 | 245 | 213 | 882 |
| clockgen | 17 | 18 | 19 | 18 | 72 |
| comparator | 183 in 31 runs, longest 6 | 6 | 5 | 6 | 200 |
| front_startup | 369 | 359 | 393 | 408 | 1529 |
| logic | 14 |  |  |  | 14 |
| stage_loop | 21 | 18 | 20 | 25 | 85 |
| stage_noise | 22 |  |  |  | 22 |
| stage_ota | 22 | 22 | 26 | 46 | 116 |

Spec check: 2920 s in 56 runs; longest run 408 s (front_startup at ff_m20C_1v98).
Fault comparator_threshold_cap_slip: 24 s in 4 runs; longest run 6 s (comparator at ff_m20C_1v98).
Fault logic_selects_swapped: 14 s in 1 runs; longest run 14 s (logic at tt_027C_1v80).
Fault mvbpc_replica_width_slip: 108 s in 4 runs; longest run 45 s (stage_ota at ff_m20C_1v98).

signoff/gazelle.toml:

| Spec check, s | tt_027C_1v80 | ss_085C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 | all corners |
|---|---|---|---|---|---|
| clockgen | 18 | 19 | 20 | 20 | 76 |
| lag | 5 |  |  |  | 5 |
| loop | 23 | 19 | 24 | 24 | 89 |
| model | 503 |  |  |  | 503 |
| noise | 24 |  |  |  | 24 |
| offset | 568 in 30 runs, longest 24 |  |  |  | 568 |
| ota | 22 | 19 | 24 | 32 | 97 |
| settle | 37 in 2 runs, longest 20 | 19 | 21 | 20 | 96 |
| sfdr | 172 | 168 | 190 | 180 | 709 |
| startup | 113 | 109 | 129 | 127 | 478 |
| stress | 36 | 34 | 41 | 37 | 148 |
| switch_ron | 6 | 6 | 6 | 6 | 23 |
| track | 100 | 98 | 111 | 103 | 411 |

Spec check: 3228 s in 70 runs; longest run 503 s (model at tt_027C_1v80).
Fault input_switch_width_slip: 6 s in 1 runs; longest run 6 s (lag at tt_027C_1v80).
Fault reset_on_hold_phase: 101 s in 1 runs; longest run 101 s (track at tt_027C_1v80).
Fault vbpc_replica_width_slip: 95 s in 4 runs; longest run 32 s (ota at ff_m20C_1v98).

The stage's configuration costs 51 CPU minutes with its faults, and the sample-and-hold's 57, about 111 minutes in all with signoff/core.toml, pytest and the builds, which is about 56 minutes of wall time on a 2-core machine. The longest single run is the model bench at 503 s, and the stage's longest is front_startup at 408 s. Earlier clean runs, on the sample-and-hold alone, took 756 to 842 s (commits ca71b9c to 8d35f21), and the first clean run with the stage, of commit 41c0f6f, took 1785 s before the P2E gate's NOR was changed (doc/design_notes.rst, MDAC stage).

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one block a file |
| logic/ | the stage's decoder and output register in SystemVerilog, its Yosys script and the writer of its ngspice netlist |
| layout/ | the klayout.db script of the core and its picture script |
| benches/ | ngspice decks, the post scripts, the plot of the main job, the model bench with its block decks, the lag bench, the stage's fixture and the logic bench with its Icarus testbenches |
| model/ | the real-number SystemVerilog model, its Icarus testbench and the parameters that `make model` uses |
| sizing/ | gm/ID sweep and the OTA sizing tool |
| signoff/ | configurations of the sample-and-hold (gazelle.toml), of the drawn core (core.toml) and of the whole front end (front.toml), the locked limits and the pending list |
| crossings/ | the configuration of the corner crossings, which CI does not run |
| tests/ | pytest, cases written for them, the planted faults |
| doc/ | datasheet with its curves, table and plot scripts, the run-time table script, port note, design review, design notes, crossings and sizing report |
