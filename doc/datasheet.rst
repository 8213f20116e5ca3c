gazelle-track datasheet
=======================

gazelle-track is a fully differential flip-around sample-and-hold for SKY130 (sky130A) that runs at 20 MS/s from one 1.8 V supply. It is the input stage of a column-shared pipelined ADC in a CMOS image sensor readout. While CLK is high, two 3 pF MIM capacitors track a 1 Vpp differential input through bootstrapped NMOS switches. While CLK is low, the capacitors are flipped around an NMOS-input folded-cascode OTA, which holds the sample on OUTP and OUTN into 0.5 pF a side and settles to 0.5 mV within 20 ns of the hold edge. A switched-capacitor CMFB keeps the output common mode at VCM.

Every block is a transistor-level ngspice subcircuit on nfet_01v8, pfet_01v8 and cap_mim_m3_1. The core (the OTA with its CMFB) is drawn. Figures marked "extracted core" are simulated on the netlist that signoff extracts from the drawn core (capacitance only), with every other block as its schematic.

Block diagram
-------------

::

   CLK ─► gazelle_clockgen ─► P1 P1E P2 and complements ───────────────┐
                                                                       ▼
   INP ─► gazelle_bootswitch ─► BP ┐                        ┌────────────────────┐
                                   ├─ gazelle_sampler: Cs,  ┤ gazelle_core:      ├─► OUTP
   INN ─► gazelle_bootswitch ─► BN ┘  flip, top-plate and   │ gazelle_ota and    ├─► OUTN
                                      reset switches (XP XN)│ gazelle_cmfb (CMC) │
                                                            └────────────────────┘
   IREF ─► gazelle_bias ─► VBP VBPC VBNC VTAIL VX, VCMB from CMC            ▲ VCM

The clock generator derives the track phase P1, its early copy P1E and the hold phase P2 from CLK, with non-overlap gaps of 0.3 to 1.0 ns. P1E falls at least 0.2 ns before P1, so the sampled charge is set by the top-plate switches, which sit at the fixed voltage VX (bottom-plate sampling). In hold the OTA drives its inputs together, so the held differential output equals the sampled differential input within a relative error of 1/(Aβ). The CMFB copies VCMB - VCM onto its sense capacitors, and a common-mode servo in the bias generator drives VCMB from CMC, so the output common mode follows VCM without the error of a replica. The OTA's input common mode stays at VX (about 1.03 V at tt), which the bias generator derives from a replica of the input pair, since the pair and its tail have no headroom at 0.8 V at ss, -20 C. The cascode bias VBPC is held by 2 pF against the folding nodes' swing in slewing, and a local inverter lifts the bottom plates through 100 fF as the input switches open, which cancels their turn-off charge, so the output common mode stays within a few millivolts of VCM through the whole hold.

Pins
----

========== ========= ===========================================================
Pin        Direction Description
========== ========= ===========================================================
INP, INN   in        signal, common mode at VCM, 1 Vpp differential full scale
OUTP, OUTN out       held signal into 0.5 pF a side, common mode at VCM
CLK        in        20 MS/s, high tracks, low holds, 0.5 ns edges
VCM        in        0.80 V reference, loaded by capacitors and boost charge only
IREF       in        10 uA into the IP
VDD        supply    1.62 to 1.98 V
VSS        supply    0 V
========== ========= ===========================================================

Operating conditions
--------------------

==================================== ======= ======= ======= ======
Parameter                            Min     Typical Max     Unit
==================================== ======= ======= ======= ======
Supply (VDD)                         1.62    1.80    1.98    V
Temperature                          -20     27      85      C
Sample rate                                  20              MS/s
CLK duty cycle                               50              %
CLK rise and fall time                       0.5             ns
Input, differential full scale               1.0             Vpp
Input and output common mode (VCM)           0.80            V
Reference current (IREF)                     10              uA
Source resistance, each input                200             Ω
Load, each output to VSS                     0.5             pF
==================================== ======= ======= ======= ======

Every row is judged at four corners. The passives follow the transistors at the slow and fast corners.

============== ======= ====== =========== ======== ==================
Corner         Process VDD    Temperature Passives Purpose
============== ======= ====== =========== ======== ==================
tt_027C_1v80   tt      1.80 V 27 C        typical  typical rows
ss_085C_1v62   ss      1.62 V 85 C        high     slowest
ss_m20C_1v62   ss      1.62 V -20 C       high     least headroom
ff_m20C_1v98   ff      1.98 V -20 C       low      fastest
============== ======= ====== =========== ======== ==================

Specification and results
-------------------------

The binding rows come from the specification and the project adds rows of its own for the switches, the clock generator, the output common mode and device stress. Each row is held at every corner unless its corners say otherwise, and stretch rows are reported without gating the sign-off. The benches are plain ngspice decks in benches/, and the model bench is a command bench that runs the transistors and the real-number model on the same tone.

The tables of this section, the model's parameters and the area of the core are generated by doc/tables.py from the values.csv and table.md that signoff leaves in the spec folder of each run, and from the built GDS of the core. ``make plots`` writes them into doc/datasheet_tables.rst from the whole run in build/signoff/gazelle, and adds the table of a whole run on the schematic where SCHEMATIC_RUN names one. Every table names its run and netlist in its title. A cell reads "no figure" where the row is held at that corner but the run holds no figure for it (the bench did not run there, or found no figure), and "–" where the row is not held at that corner. The status is signoff's own verdict for the row.

The table comes from one whole run, ``signoff run signoff/gazelle.toml`` by .ci/run on a clean clone of commit eab8401 (18:47 to 19:12 UTC on 2026-12-26), copied to build/signoff/gazelle for ``make plots``, in which the core is the netlist extracted from its layout. signoff words every row "met on the schematic" or "missed on the schematic", also where the core is extracted; the table's title says which netlist ran. The schematic table of earlier versions came from a separate run of every bench with the core as its schematic, which was not repeated for this version. The first pipeline stage that follows the sample-and-hold is described in the README, and its figures are there.

.. include:: datasheet_tables.rst

Typical curves
--------------

The curves are drawn by doc/plots.py from the waveforms that the benches write into their run folders, and each names its bench, corner, netlist, run folder and date in its title. ``make plots`` draws them from the whole run in build/signoff/gazelle, with the settling curve at ss_m20C_1v62, the corner of least headroom. The curves in place were drawn from the clean run named above.

.. figure:: curve_track.png

   Held samples against the input (track bench). A 1 Vpp differential sine at fs/64 is sampled 32 times from trough to crest, and each held sample is read 20 ns into hold. The lower plot gives each held sample less the source at its P1E falling edge, whose largest magnitude is the function row's figure.

.. figure:: curve_spectrum_64.png

   Spectrum of the 64-sample coherent tone at 31/64 of fs (9.6875 MHz), held samples of the transistors and of the model from the same model bench run. The transistors' tone runs the sfdr bench's deck at reltol 1e-4 with every step held to 0.05 ns, where the sfdr bench allows 0.2 ns between edges. A run at reltol 1e-5 and a 0.025 ns step moved the SFDR by 0.13 dB at tt, so the circuit, not the simulator, sets it.

.. figure:: curve_spectrum_4096.png

   Spectrum of 4096 held samples of the model, coherent in bin 1985, on the parameters extracted in the same run.

.. figure:: curve_settle.png

   Hold settling of a 1 V differential step (settle bench). The input alternates between full scales every period, and the seventh hold is stretched to 200 ns, whose last value is the reference of the error. The settle row reads the error 20 ns after the CLK falling edge, and out_cm_hold reads the output common mode's worst distance from VCM (lower plot) from there to the end of the hold.

.. figure:: curve_loop.png

   Loop gain and phase of the hold loop, differential and common mode, by Middlebrook's double injection at the OTA outputs (loop bench). The phase margin is 180° plus the phase at the 0 dB crossing.

.. figure:: curve_noise.png

   Differential noise density at the output in hold (noise bench), from .noise over 1 kHz to 1 MHz and 1 MHz to 10 GHz. The hold gain is one, so this is also the density referred to the input. The sampled kT/C noise, 2kT/(β·Cs), adds to its integral in the noise row.

.. figure:: core_layout.png

   The drawn core, gazelle_core, from layout/gazelle_core.py (``make plots``).

Model
-----

The real-number model (model/gazelle_sh.sv) runs in Icarus Verilog. The model bench extracts its parameters from block benches on the transistors at the same corner: the source resistance, the sampling capacitor, VX, the feedback factor, the hold loop's crossover and phase margin, the slew rate, the offset, Ron against the input level for the input and top-plate switches, and the OTA gain against the held output. The model carries Ron(v) and A(vout) because they set the transistors' SFDR. The bench runs at tt alone, so the other corners have no parameters yet. The parameter table is in the generated tables above.

Power
-----

The power row takes the supply power over whole clock cycles of the track bench, and the reference current's share, at tt. No bench measures the current of one block, so the split below is the design's budget and only the total is measured.

=============================================== ================ =============
Block                                           Budget at tt     Measured
=============================================== ================ =============
OTA (tail and cascode branches)                 about 380 uA
Bias generator                                  ≤ 80 uA
Clock generator and boost capacitors            ≤ 60 uA
Total                                           ≤ 1.0 mW         see power row
=============================================== ================ =============

Area
----

The drawn core holds the OTA and its CMFB: the input pair in common centroid with dummies at the row ends, the sources, cascodes and sinks in guard rings with fewer, wider fingers, the CMFB's MIM capacitors and its eight boosted switches. Its bounding box is in the generated tables above. The sampling capacitors, the signal switches, the bias generator and the clock generator are not drawn yet, so the area of the whole IP is not known.

Not yet met
-----------

The rows marked missed or not measured are open, and signoff/pending gives the cause of each. In the run named above this is one row:

- device_stress: 2.067 V on the extracted core at ff, -20 C against 1.98 V, after three recorded attempts. The clock generator's outputs and predrivers pass a rail by 50 to 60 mV at ff from the Miller kick of their input edges, and the core's boosted gates dip 33 mV under VSS at the start of track.

Beyond the rows, signoff/pending lists the recharge PMOS junction of the boosted switches (forward-biased by up to 0.29 V for a moment at each off edge), the top-plate switch's overdrive (0.372 V against the 0.4 V budget at ss, -20 C and 1.15 V) and the MDAC stage, which is not built. The corner crossings of doc/crossings.rst run seven benches at six crossings of process, supply, temperature and passives outside CI on the extracted core.
