# gazelle-track

gazelle-track is a fully differential 20 MS/s flip-around sample-and-hold for SKY130, the input stage of a column-shared pipelined ADC in a CMOS image sensor readout. It tracks a 1 Vpp differential input on two 2 pF capacitors, flips them around its hold amplifier, and must settle to 0.5 mV within 20 ns of the hold edge into the 0.5 pF of the next stage. The hold amplifier is the gm/ID-sized NMOS-input folded-cascode OTA of "Design of Folded Cascode OTA in Different Regions of Operation through gm/ID Methodology", carried onto one 1.8 V supply with a switched-capacitor CMFB and bootstrapped switches. doc/port_note.rst records each change from the paper.

Every block is a hand-written ngspice subcircuit on nfet_01v8, pfet_01v8 and cap_mim_m3_1 in spice/. Nothing is drawn yet, so every figure below is from the schematic.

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

Each figure is from one `signoff sim signoff/gazelle.toml BENCH --corner CORNER` run of the schematic (corner tt_027C_1v80 unless named), with the design at the commit that carries this table. A whole `signoff run` repeats them at every corner; signoff/pending lists every row that is not met there and every part not built yet.

| Row | Limit | Figure | Bench and corner | Status |
|---|---|---|---|---|
| function_typical | ≤ 2.0 mV | 0.63 mV | track, tt | met |
| power | ≤ 1.0 mW | TRACK_POWER mW | track, tt | met |
| settle | ≤ 0.5 mV | 0.24 mV | settle, tt | met at tt |
| ota_gain | ≥ 62 dB | 68.1 dB | ota, tt | met at tt |
| hold_loop_pm | ≥ 60° | 80.4° (crossover 76 MHz) | loop, tt | met at tt |
| cm_loop_pm | ≥ 45° | 84.6° (crossover 29 MHz) | loop, tt | met at tt |
| sfdr | ≥ 58 dB | 95.1 dB | sfdr, tt | met at tt |
| noise | ≤ 180 uV | 170.0 uV (kT/C 69.7, flicker band 27.9, thermal band 152.5) | noise, tt | met |
| offset | ±10 mV, mean ± 3σ, 30 samples | OFFSET_FIGURE | offset, tt | OFFSET_STATUS |
| startup | ≤ 5 us | 1.35 us | startup, tt | met at tt |
| switch_ron (own row) | ≤ 130 Ω | 76.7 Ω at tt, 114.3 Ω at ss_m20C_1v62 | switch_ron | met at both |
| switch_ron_change (own row) | ≤ 5 Ω | 0.46 Ω at tt, 0.73 Ω at ss_m20C_1v62 | switch_ron | met at both |
| device_stress (own row) | ≤ 1.98 V | 2.12 V (flip switch enable device, at its edges) | stress, tt | unmet |
| settle_40msps (stretch) | ≤ 0.5 mV | no figure: output common mode 24.8 mV from VCM at 11 ns | settle, tt | unmet |
| sfdr_66 (stretch) | ≥ 66 dB | 95.1 dB | sfdr, tt | met |
| model_agreement, model_sfdr_4096 | | no model yet | | pending |

The switch_ron bench also prints the CMFB switch at VCM: 11.5 kΩ at tt and 28.8 kΩ at ss_m20C_1v62, which with the 400 fF refresh capacitor is 4.6 ns and 11.5 ns against a 23 ns phase. The clock generator bench at tt gives a P1E lead of 0.293 ns, non-overlap gaps of 0.438 ns and 0.575 ns, and 0.99 ns from CLK to P2.

The held samples of the main job (`make main`) are drawn in doc/track_tt.png.

![Held samples against the input, schematic, tt](doc/track_tt.png)

### CPU time at typical

One thread a run, user CPU seconds of `signoff sim` at tt_027C_1v80 on this machine's cores:

| Bench | CPU time |
|---|---|
| switch_ron | 9 s |
| clockgen | 15 s |
| ota | 2 s |
| loop | 34 s |
| noise | 35 s |
| stress | 47 s |
| settle (20 MS/s and 40 MS/s rows) | 114 s |
| track | 146 s |
| startup | 146 s |
| sfdr | 216 s |
| offset (30 samples) | OFFSET_CPU s |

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
| gazelle_bootswitch | IN OUT PH PHB BODY REF, parameters width and boost (boost capacitor side in um) |
| gazelle_sampler | BP BN XP XN OUTP OUTN VX VCM P1 P1B P1E P1EB P2 P2B |
| gazelle_core | INP INN OUTP OUTN CMC VBP VBPC VBNC VTAIL VCM VCMB P1 P1B P2 P2B |
| gazelle_ota | INP INN OUTP OUTN CMC VBP VBPC VBNC VTAIL |
| gazelle_cmfb | OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B |
| gazelle_bias | IREF VBNC VBP VBPC VTAIL VX VCMB |

BODY is the switch's p-well, tied to IN for the input switches and to VSS elsewhere. REF is the node that the boost capacitor's bottom plate follows when the switch is on. It is IN for the input switches and the output reset, and VCM for the top-plate, flip and CMFB switches, so no floating node gives up boost charge.

## Use

The project needs ngspice, the SKY130 kit under $PDK_ROOT, Python 3 with pip, make, and `signoff`, the sign-off command installed on this machine. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending.

```
make main    # the whole sample-and-hold at tt: function figures and build/track_tt.png
make test    # gm/ID tables, sizing report, pytest, then signoff run on each configuration
```

`make test` needs numpy, scipy, matplotlib and pytest, which .ci/run installs with pip. A clean CI run (.ci/run, empty HOME) took CI_WALL on this machine.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one block a file |
| benches/ | ngspice decks, the post script and the plot of the main job |
| sizing/ | gm/ID sweep and the OTA sizing tool |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest, cases written for them, the planted fault |
| doc/ | port note, design review, design notes and sizing report |
