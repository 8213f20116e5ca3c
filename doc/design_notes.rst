Design notes
============

Each entry is a failure met while designing, with its cause and its fix. Figures are from schematic runs unless an entry says otherwise: ``signoff sim`` of the project's benches, single-device ngspice runs, or hand-run copies of the benches with signoff's model header and ``.spiceinit``, which save more nodes.

Sizing tool
-----------

- **Gate servo found a false operating point.** The single-device check first servoed each gate with a linear gain-1000 source, and at tt it settled M3 at Vg = -553 V. An unbounded servo has false solutions, so the servo is now limited to ±2 V with tanh, and any device more than 2 % off its current is refused.
- **Gain too low at an 80 mV margin.** With the sources and sinks 80 mV above Vdsat, gm/gds of M3 was about 45 and the estimated gain at ss, 85 C was 61 dB. The margins were raised to what the ss, -20 C swing allows (113 and 123 mV), which gives 68.6 dB at tt in the estimate.
- **VBPC under 0.15 V at ss, -20 C.** With the PMOS cascode body at VDD, VBPC was 0.103 V in the estimate. The cascodes now have their body on their source in their own n-well.
- **Input pair too large for beta.** At W·L = 60 um² the input capacitance was 330 fF and beta 0.840, so the tool now takes the largest area up to 60 um² that keeps Cin under 0.3 pF (53 um²).

Bootstrapped switch
-------------------

- **Charge sharing.** A boost capacitor of about five times the gate load left only 0.72 VDD of Vgs at ff and 0.47 V of overdrive at ss, -20 C. The boost square is now about seven times the gate load.
- **Bottom-plate dip at the on edge.** The bottom plate went to -0.3 V while gate charge was drawn from the capacitor, and a VDD-sourced pull-up on the enable node then saw 2.26 V. The enable node is now released to the capacitor top.
- **Lifting the bottom plate early.** An NMOS on PH that lifted the bottom plate to IN raised the capacitor top before the gate, and the recharge PMOS saw 2.34 V. It was removed.
- **Small instance did not turn on.** In the CMFB size the fixed 1 um enable PMOS fought the pull-down and shorted the 50 fF boost capacitor. Both now scale with the switch width.
- **Boost charge taken from floating nodes.** With the boost capacitor's bottom plate switched onto IN, every CMFB switch took its boost charge from CMC or VCMB each cycle, and the output common mode of the whole circuit settled 240 mV above VCM (track bench, tt). The charge is now drawn from a separate REF terminal, which is VCM for the top-plate and CMFB switches and IN elsewhere. The common-mode error fell to 12 mV.

Clock generator
---------------

- **Corner ratio.** The first sizing gave a P1E lead of 0.155 ns and a gap of 0.273 ns at ff, -20 C, with CLK to P2 at 1.28 ns at ss, 85 C. Delays at ss, 85 C are about twice those at ff, -20 C, so the minimum lead and gap at ff already use most of the 1.5 ns. The track NAND's CLK pull-up was widened to take 0.1 ns off CLK to P2.
- **Delay elements.** Long-L and upsized delay stages had a worse ss to ff ratio (2.5 to 2.7) than minimum inverters (about 2.05), so the delays are chains of minimum inverters with small length trims.
- **Wire loads.** Adding 1 fF estimates to the delay nodes moved the ff lead and gap by about 15 ps, and the lengths were trimmed again.

OTA and bias
------------

- **Replica mirrors off by 15 %.** A single 4 um PMOS replica mirrored into a 136 um single-finger source gave a ratio of 28.9 instead of 34, from narrow-width and Vds differences. Every replica is now one finger of the device it biases, and the OTA devices are integer numbers of such fingers.
- **Output stack collapsed at ss, -20 C.** The PMOS source replica ran at Vsd = Vsg while the OTA source ran at 0.3 V, and the sources delivered 114 uA instead of 170 uA, less than the fixed sink half. The source and sink replicas are now cascoded so they see the OTA's own Vds.
- **Common-mode offset from the branch currents.** With 34 source fingers the branch carried 82 uA against 90 uA of sinks, and the switched-capacitor CMFB, which has no gain, left the output common mode 12 mV under VCM. The sources now have 37 fingers, which puts CMC on VCMB within 0.2 mV at tt.
- **Common-mode offset under mismatch.** In the 30-sample offset run the common mode was more than 5 mV from VCM in 9 samples (sigma 3.2 mV), so those samples printed no figure. The CMFB's error is the sink current error over the gm on CMC, so the fixed half of the sink was moved onto CMC, which doubles that gm.

Common-mode feedback
--------------------

- **Output common mode off VCM in hold.** With the whole sink on CMC the track bench at tt printed no figure, because the output common mode at the first read was 8 mV over VCM, and the settle bench saw 23 mV. We found four causes, and each has its own fix.

  - The branch currents had been balanced in a plain ngspice run, where a multi-finger device does not carry exactly its number of fingers times one replica finger. signoff runs ngspice with ``ngbehavior=hsa``, in which it does, so the 30 tail and 37 source fingers left the sinks 20 uA short and CMC settled 28 mV above VCMB. The tail now has 32 fingers and each source 34, which puts CMC within 0.5 mV of VCMB. Our own diagnostic runs now use signoff's ``.spiceinit``.
  - The 3 um CMFB switches put their channel charge on the 100 fF refresh capacitors and moved the output common mode about 40 mV under VCM. They are of minimum width now.
  - Any change of the CMC that balances the OTA between track and hold reaches the held outputs multiplied by (2 Cc + C_CMC) / 2 Cc, where C_CMC is the 3.4 pF of sink gate. With 200 fF of Cc that factor was 9.5. Cc went to 400 fF and the refresh capacitors to 200 fF, and later to 800 fF and 400 fF for the hold noise.
  - VCMB had only wire capacitance, and the CMFB hold switches kicked it by 260 mV each cycle. It now has 1 pF. That kick was seen in a hand-run copy of the track bench without signoff's ``.spiceinit``. The setting changes how multi-finger devices are counted, and the switches and the single-finger replica on VCMB had none.

- **Tail near triode in hold.** The top plates sit 20 to 40 mV under VX in hold, after the top-plate and input switches open, and with 50 mV of tail margin the tail current then depended on the input common mode. The self-cascode replica's lower device is now 2 um long, which raises VX to about 1.04 V at tt and the tail drain to about 290 mV.
- **Output common mode under mismatch.** In the 30-sample offset run at tt the bench refused the figure in 9 samples, because the output common mode was more than 5 mV from VCM (sigma 4.6 mV). The switched-capacitor CMFB has no gain of its own, so the output common mode carries the error between the OTA's balancing CMC and VCMB, and that error came mostly from the single-finger source, sink and tail replicas of the bias generator. The replicas now have four fingers each at 20 uA, which halved the spread (sigma 2.3 mV) and costs 80 uW. Six samples are still refused, and the offset row stays open until the CMFB gains accuracy or the replicas grow again.

Hold noise
----------

- **Noise over 180 uV.** The sampled noise at tt is kT/C (74 uV), the flicker band (28 uV) and the OTA's thermal noise over the closed hold loop, which dominates. The thermal part is set by the load over beta and by the OTA's noise factor, which with sources and sinks at gm/ID 8 against a pair at 15.6 is about 2.7. We made four runs of the noise bench, each at tt:

  1. First cut, 200 fF of CMFB sense capacitance on each output: 234.8 uV.
  2. 400 fF of sense capacitance, from the common-mode work above: 206.0 uV.
  3. 800 fF of sense capacitance: 182.5 uV, with the loop crossover at 87 MHz. In that run one refresh capacitor was left at 200 fF, which the hold-phase noise does not see, since the refresh capacitors are off the outputs in hold.
  4. 800 fF of sense capacitance and 250 fF more on each output: 172.0 uV, with the crossover at 76 MHz and the settle bench at 0.24 mV. With the 250 fF moved from the CMFB file into the OTA file, the same circuit gives 170.0 uV.

  The change between the last two figures is in the bench's beta, read in closed loop as the top-plate over the output differential at 1 MHz. It moved from 0.743 to 0.847 with the placement of the capacitors in the split hold fixture, because the top-plate signal is then small and other couplings count. Cs / (Cs + Cin + Cp) is about 0.86. The kT/C term spans 70 to 74 uV over that range, and the total 170 to 172 uV. A beta taken with the loop open would be firmer.

  The fourth is the design now. It puts about 1.1 pF more on each output than the load budget of the architecture allows, so the 85 MHz crossover budget is missed at tt. The settling figure at tt still meets its row, and the corners are left to the settle and loop rows.

Testbenches
-----------

- **Duplicate switch definition.** Listing gazelle_cmfb as a cell made signoff copy gazelle_bootswitch into the cell file twice, and ngspice read its internal parameters as instance parameters. Only leaf blocks are listed now, and the decks include gazelle_cmfb.
- **Holding resistors outweighed by leakage.** A 1 Tohm resistor on CMC or a top plate is weaker than junction gmin and switch leakage, and the OTA's operating point came out with its outputs at 1.6 V. The ac benches hold the top plates at VX and CMC by a slow common-mode servo through 1 Gohm, which keeps every holding pole below 100 Hz.
- **Start-up bench stalled.** The first startup run had not finished 1.2 us of simulation in 10 minutes. With both inputs on VCM the next-stage model took its precharge sign from a zero input difference, and the sign chattered at every time step. The startup bench now precharges the load to a fixed full-scale sign, and 6 us take 2.5 minutes.
- **Planted fault not caught.** With the output reset moved onto P2 the outputs are shorted in hold, their common mode leaves the 5 mV window, and the track bench prints no figure. signoff counts a missing figure under a fault as an error, not as a fail, so this fault is a listed miss. A second fault, a copy slip in one input device's width, moves the held samples by 65 mV with the common mode in its window, and it is caught.
- **Own diagnostic runs disagreed with signoff.** A deck run by hand gave the output common mode 25 mV away from what signoff's run of the same deck gave, because signoff's ``.spiceinit`` sets ``ngbehavior=hsa``. Diagnostic runs now copy that file.
- **ngspice limits.** meas does not read .noise results, so the noise bench integrates its two bands with two .noise runs. A save list made for a transient also limits a later .ac, so the loop bench saves everything.
