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
- **Input switch p-well forward-biased in hold.** With the p-well tied to IN, an off input switch passed 3.55 uA at ss, 85 C with IN 0.5 V above its held output, and the held output moved 3.1 mV with the input's state. Every switch's p-well now lies in its own deep n-well on VDD and is tied to the boost capacitor's bottom plate, so it follows REF while the switch is on and sits on VSS while it is off. The off switch then leaks 0.014 nA in the same test, and the settle bench's hold feedthrough at ss, 85 C is 0.0003 mV.
- **Bottom plate dipped 0.3 V below VSS at the on edge.** The bottom plate floated while the capacitor gave up gate charge, and the enable device saw 2.27 V at ff, -20 C. A new device raises the gate from VDD through the clamp node first, so the follower lifts the bottom plate before the capacitor gives up charge. Two other fixes failed: returning the enable device to the clamp node made ENABLE follow the gate and shut the pass device, so the switch never boosted, and gating the enable device from the gate stalled at 1.1 V of gate once the follower lifted the bottom plate. The schematic then read 2.203 V at ff, -20 C, from the clock generator (device_stress, first recorded attempt).
- **Gate discharge dragged the capacitor below VSS at the off edge.** The bottom-plate pull-down saw 2.04 V at ff, -20 C. The pass device is now a third of the discharge devices, so the gate pulls away and the shut device opens the pass device early.
- **Clock edges kicked ENABLE.** With a larger boost ratio the PH edge kicked ENABLE below the bottom plate (2.05 V at ff, -20 C). The enable device is now small, and at the CMFB size it matches the bottom-plate pull-down, which cancels the kick there.
- **Flip switch overdrive.** With its gate referred to VCM the flip switch had 0.093 V of overdrive at ss, -20 C. A p-well following VCM would forward-bias at 0.55 V, so the flip switch is boosted from its own output, at width 10 to limit its common-mode kick. The top-plate switch's boost went from 20 to 28 and the CMFB switches' from 4 to 6. Drawing the flip switches' boost charge from the outputs added about 1.3 mV of output common-mode error at tt, which the replica centring below takes back.
- **Top-plate switch overdrive.** Its gate is referred to VCM, so at the bench's 1.15 V it has Vgs of the capacitor voltage less 0.35 V, 0.372 V of overdrive at ss, -20 C. At its real VX (1.03 to 1.07 V at that corner) it has 0.487 V. Even an infinite boost capacitor would give only about 0.44 V at 1.15 V.
- **Recharge device junction at the off edge.** After a boost the capacitor holds only a share of VDD, so TOP sits below VDD until it is recharged, and the recharge PMOS's source junction against its TOP n-well is forward-biased by 0.19 to 0.29 V for each off edge (0.52 V before the changes above). This is left open in signoff/pending.
- **Wire loads refused by LVS.** signoff's LVS refuses a schematic that holds ideal capacitors, and the CMFB's switches are drawn. The switch is now a bare cell, gazelle_bootcell, which the drawn core holds, and gazelle_bootswitch wraps it with the estimated wire loads for the switches that stay schematic.

Clock generator
---------------

- **Corner ratio.** The first sizing gave a P1E lead of 0.155 ns and a gap of 0.273 ns at ff, -20 C, with CLK to P2 at 1.28 ns at ss, 85 C. Delays at ss, 85 C are about twice those at ff, -20 C, so the minimum lead and gap at ff already use most of the 1.5 ns. The track NAND's CLK pull-up was widened to take 0.1 ns off CLK to P2.
- **Delay elements.** Long-L and upsized delay stages had a worse ss to ff ratio (2.5 to 2.7) than minimum inverters (about 2.05), so the delays are chains of minimum inverters with small length trims.
- **Wire loads.** Adding 1 fF estimates to the delay nodes moved the ff lead and gap by about 15 ps, and the lengths were trimmed again.
- **Bench loads three to eight times too large.** The clockgen bench hung 250 fF on each of P1, P1B, P2, P2B and 100 fF on P1E and P1EB, while the switches' gate charge over a full swing, measured per phase at tt, is 8 to 53 fF. The bench now loads each phase with its gates plus 30 fF of route (40 to 85 fF). The drivers then got faster, and at ff, -20 C the P1 to P2 gap fell to 0.281 ns and the P2 to P1E gap to 0.294 ns, both under 0.3 ns. Worked with the ss to ff delay ratio of about 2.1, the fix adds two minimum inverters to the track release chain (about 50 ps at ff), lengthens the hold release inverter to 0.42 um and the lead chain to 0.19 and 0.25 um, and takes the old 0.17 um trim back to 0.15 um. Every clock row is then met at the four corners with 20 to 37 ps to spare. CLK to P2 is worst at ss, -20 C (1.478 ns), not at ss, 85 C (1.420 ns). In a hand-run copy with 60 fF of route per phase instead of 30 fF it reached 1.505 ns at ss, -20 C, so heavier phase routes in a layout would miss that row by a few picoseconds.
- **Overshoot past the rails.** The stress bench read 2.180 V at ff, -20 C, 1.98 V on the extracted core, from nodes of the clock generator that left the rails at the clock edges. We found four causes, and each has its own fix.

  - The series node of each NAND floated once both devices were off, and the lower device's turn-off left it 0.18 to 0.20 V under VSS for the rest of the phase. Each stack node now has a small pull-down gated by the phase in which it would float. Swapping the series order instead coupled the output through the upper channel into its gate input (114 to 140 mV), and a pull-down gated by the lead chain overlapped its neighbour for 60 ps.
  - The channel charge of the long delay devices kicked their outputs 0.2 to 0.25 V past the rails (hold_done, the lead chain). They are of minimum length now, and gate loads keep the delays.
  - Chains of light minimum inverters overshot by 80 to 105 mV. The track release has four stages instead of six, loaded and light nodes alternate, and the pull-ups whose edges are not timed are 0.42 um wide.
  - The P2 pull-up kicked P2 65 mV above VDD on its untimed fall, and it is narrower now.

  The worst device at ff then reads 2.043 V (device_stress, second recorded attempt), and tt 1.864, ss 85 C 1.885 and ss -20 C 1.840 V. What is left is the Miller kick of the output drivers, whose inputs switch in 30 to 50 ps, on P1 and P2 (about 60 mV each). A 1.98 V limit at a 1.98 V supply leaves no overshoot at all, and slowing those edges would take the P1E lead at ff and CLK to P2 at ss, both within 2 % of their rows. The clock rows keep 20 to 30 ps, the generator draws 0.4 uA more at tt, and the P2 to P2B skew grew from 7 to 20 ps at tt (no row).
- **Miller kick of the output drivers.** By hand the kick on P1's fall at ff is Cgd·(ΔV/t_in)·R_hold, about 23 fF × 0.65 V / 17 ps × 80 Ω ≈ 70 mV, and a copy of the clockgen bench that saves every node at a 5 ps step read 68 mV. Most of that Cgd belongs to the device that turns off, so each of the P1 and P2 drivers and the first P1 stage now has its PMOS and NMOS gates on separate predrivers, and the device that turns off sees the slower edge. The peaks over the rail at ff fell from 68 to 26 mV (P1), 51 to 31 mV (P2) and 57 to 29 mV (late_high), for 2.4 uA more at tt. Slowing P2's untimed fall instead (27 mV) took the P2 to P1E gap under 0.3 ns at ff, and narrowing the first P1 stage took the P1 to P2 gap at ss within 0.1 ns of its 1.0 ns limit, so both were dropped. What is left at ff is about 50 to 60 mV on P1E, P1B, P2B and some predrivers, and the core's own boosted gates dip 33 mV under VSS at the start of track. Any CMOS node driven by a finite edge passes its rail a little, so a 1.98 V limit at a 1.98 V supply cannot be met by sizing (device_stress, third recorded attempt, in signoff/pending).
- **Stress read on a 50 ps grid.** The stress bench wrote its waveforms through ``linearize`` on a 50 ps grid, which missed kicks of 10 to 30 ps and moved the figure with the sampling phase (the same switch clamp read 1.715 and 1.870 V in two runs). The post now reads the simulator's own time points.

OTA and bias
------------

- **Replica mirrors off by 15 %.** A single 4 um PMOS replica mirrored into a 136 um single-finger source gave a ratio of 28.9 instead of 34, from narrow-width and Vds differences. Every replica is now one finger of the device it biases, and the OTA devices are integer numbers of such fingers.
- **Output stack collapsed at ss, -20 C.** The PMOS source replica ran at Vsd = Vsg while the OTA source ran at 0.3 V, and the sources delivered 114 uA instead of 170 uA, less than the fixed sink half. The source and sink replicas are now cascoded so they see the OTA's own Vds.
- **Common-mode offset from the branch currents.** With 34 source fingers the branch carried 82 uA against 90 uA of sinks, and the switched-capacitor CMFB, which has no gain, left the output common mode 12 mV under VCM. The sources now have 37 fingers, which puts CMC on VCMB within 0.2 mV at tt.
- **Common-mode offset under mismatch.** In the 30-sample offset run the common mode was more than 5 mV from VCM in 9 samples (sigma 3.2 mV), so those samples printed no figure. The CMFB's error is the sink current error over the gm on CMC, so the fixed half of the sink was moved onto CMC, which doubles that gm.
- **Fewer, wider fingers for simulation time.** Magic gives every finger its own device, and the extracted core held 396 transistors (304 in the OTA), which made the benches on it 2.4 to 2.6 times slower than on the schematic. The tail, sources, cascodes and sinks now have fewer fingers of the same total W and L: the tail 10 of 4.76 um (was 40 of 1.19 um), each source 19 of 10.8 um (38 of 5.4 um), each PMOS cascode 9 of 10.6 um (18), each NMOS cascode 6 of 8.16 um (36 of 1.36 um) and each sink half 2 of 12.6 um (9 of 2.8 um), in the same interleaved patterns. The input pair keeps its 20 fingers a side in the 2 by 2 common centroid. The OTA now extracts to 130 transistors and the core to 222. We worked each replica by hand at the new finger current. The tail at 20 uA a finger takes one 4.76 um replica finger (the old 4 by 1.19 um replica made the tail 12 % high, 220 against 196 uA), and the sources at 10 uA a finger take two 10.8 um replica fingers at 20 uA (the old 4 by 5.4 um left them 5.6 % low). The 5 uA branches are half a finger's current, and a device of 10.8/3.78 carries half the replica finger's current within 2 % at every corner, where half the width (10.8/4 against one finger) carried 6 % too little. The PMOS triode replica keeps its ratio of 1.13 source fingers of density (10.8/3.54). The wide sinks need 12 to 18 mV less Vgs than 2.8 um fingers at the same density, and the 8.16 um cascodes 12 to 22 mV less than 1.36 um ones, so the NMOS triode replica is 4.0 um, 1.43 sink fingers of density, where 3.5 um had left the NMOS cascodes 19 mV at ss, 85 C. The ota bench in signoff/core.toml then gave a least gain of 68.40, 64.16, 67.39 and 70.07 dB at tt, ss 85 C, ss -20 C and ff (67.50, 62.89, 65.69 and 69.47 before), and a least margin of 73.9 mV or more. The settle bench at tt took 1.5 times less CPU, and the extracted core now costs about 1.6 times the schematic. The drawn core grew from 36 974 to 46 497 um², since the rows are taller and the CMFB sets the width. The planted VBPC replica fault typed the old 6.1 um width and no longer applied in the next clean run, so it now types 108 um for the new 10.8 um. The 40 MS/s settle read at tt went from 0.037 to 0.203 mV with the new fingers, a stretch row that stays under 0.5 mV.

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

Corners and mismatch
--------------------

- **Crossover under 85 MHz at ss, 85 C.** The first circuit crossed at 76 MHz at tt and 64.8 MHz at ss, 85 C, because 1.05 pF per side had been added to the outputs for the noise row. We worked the trade by hand before simulating it. With ugf = β·gm1/(2π·CL), an OTA thermal term proportional to nf·kT/(β·CL) and kT/C = 2kT/(β·Cs), taking the 250 fF extra load off each output and raising Cs from 2 to 3 pF moves CL from about 1.95 to 1.72 pF and β from about 0.84 to 0.89. That raises the crossover by 1.19 and the thermal term by 1.04 (150 to 156 uV), while kT/C falls from 70 to 56 uV, so the total stays near 168 uV. A tail of 200 uA instead of 160 uA adds about 18 % of gm at the pair's inversion level for 72 uW. The expected crossover was about 100 MHz at tt and 87 MHz at ss, 85 C. The loop bench then gave 99.3 MHz at tt and 85.0 MHz at ss, 85 C, and the noise bench 168.9 uV at tt.
- **Gain lost at the ends of the held range.** The ota bench now reads the gain at 0 and ±0.5 V differential output. At ss, 85 C it gave 57.2 dB at ±0.5 V, with 13 mV left on the PMOS cascode at the high output and 43 mV on the NMOS cascode at the low output, while the PMOS sources had 200 mV to spare. At ff, -20 C the sinks had only 45 mV. VBPC and VBNC came from long, weak diodes whose threshold is not the cascodes' own, so the split of the headroom moved with the corner. Each cascode gate now comes from a diode at the cascode's own length (the PMOS one with its body on its source, the NMOS one at the cascode's finger width) stacked on a source or sink replica 1.25 fingers wide, which runs in triode at about 0.6 of its Vdsat. We also tried diodes of other widths at L = 2 um (source margin spread of 35 mV over the corners), narrow NMOS diodes (the sink margin was 45 mV lower at ff, -20 C than at ss, 85 C, from the narrow-width threshold) and a higher diode current (the triode replica left triode). The NMOS cascodes went from 18 to 36 fingers for margin at 0.55 V. Every source, cascode and sink then keeps 69 to 113 mV at ±0.5 V at all four corners, and the least gain is 62.3 dB at ss, 85 C and 65.3 dB at tt.
- **Output common mode moved by 4 mV at tt.** After the resizing the nominal offset run read the output common mode 4.3 mV under VCM. The sink replica's cascode still ran at 5 uA a finger against 2.5 uA in the OTA, and the pair at 7.1 uA a finger against 5 uA in the VX and tail replicas, so the replicas saw other drain voltages than the OTA's devices. The replica cascode now has 8 fingers and each input device 20 fingers (75 um², which also lowers the flicker noise and which β can carry now that Cs is 3 pF).
- **Output common mode 4.3 mV under VCM after the switch changes.** The nominal offset run at tt read CMC in hold 2.3 mV under VCMB, a systematic error of the replicas against the resized OTA, and another 2 mV came from the charge that the CMFB and flip switches put on the sense and refresh capacitors. The sink replica is now 3.6 % wider per finger, which lowers VCMB by about 4.7 mV, and the same run reads 0.36 mV. The centring holds at tt only, and the corners and the extraction move it again (out_cm in signoff/pending).
- **Passive common-mode integrator.** To give the common-mode loop DC gain we first sampled CMC at the end of each hold on 400 fF and shared that sample with VCMB in track, so that VCMB would converge to the CMC that balances the OTA. At tt the output common mode settled 21 mV under VCM, with VCMB 13.7 mV above the sample. Every node of the CMFB (CMC, the refresh capacitors, VCMB and the sample) then floats, so their total charge is fixed by the start, and the refresh capacitors carried 5.5 fC a cycle back round the loop. A passive network cannot integrate without a DC reference, so the block was removed and VCMB is the sink replica again. A loop with gain needs an amplifier, for example a small transconductor on a level-shifted input, which is not built (out_cm_mismatch, first recorded attempt).
- **Common-mode servo on VCMB.** The switched-capacitor CMFB copies VCMB - VCM onto its sense capacitors, so in hold the outputs sit at VCM + (CMC - VCMB), where CMC is the gate voltage that balances the OTA. With VCMB from a sink replica that difference is the replica's mismatch and its corner error, and the extracted core read 9.03 mV at ff, -20 C. We worked the fix by hand first. A follower of CMC driving VCMB sets CMC - VCMB to its own offset. A PMOS pair cannot sense 0.81 V at ss, -20 C and 1.62 V, since a PMOS source finger needs 1.31 V of Vsg there, so the pair is NMOS in weak inversion, whose Vgs of about 0.55 V leaves the tail 0.15 V. Its systematic offset comes from the diode and output drains of the PMOS load (0.47 against 0.82 V at ss, -20 C), about 1.5 mV, and at 80 um² a device the random offset was expected near 1 mV. The ota bench's operating points gave CMC - VCMB of 0.23, 0.77, 1.7 and 0.33 mV at tt, ss 85 C, ss -20 C and ff. The replica branch that set VCMB before (20 uA) was removed, so the power fell.

  The first cut (5 uA, 80 um² a device) met out_cm_mismatch in the first 6 samples at tt (worst 2.58 mV, where the same samples gave 4.53 mV with the replica) and the startup row at ss, 85 C (2.25 us). The track bench still read 5.48 mV at ff, -20 C (second recorded attempt). A longer hand-run copy of the offset bench showed why. The common mode converged by only 0.77 a cycle, so twelve cycles after the bench's start it still carried 2 to 3 mV of the start, and at ±0.5 V of differential output the converged common mode lies another 2.6 mV lower at ff than at zero. VCMB is kicked by 3 to 9 mV at every clock edge by the CMFB hold switches and the refresh capacitors, and the converged outputs at tt and ff sat 1.28 and -0.78 mV from VCM with differential zero.

  Hand-run copies of the offset bench on the extracted core, 0.66 us long, with one change at a time in the netlist, gave the common mode at the thirteenth read (zero differential, ff, -20 C) as follows: the first cut -3.05 mV, a 0.5 pF filter ahead of the servo -3.92 mV, 3 pF on VCMB -4.14 mV, twice the servo current -2.76 mV, refresh capacitors of 800 fF instead of 400 fF -1.64 mV, and both of the last two -1.49 mV. The refresh capacitors set the rate at which the CMFB converges (a share of Cr / (Cr + Cc) a cycle), so they are now as large as the sense capacitors, and the servo runs at 10 uA with 160 um² a device (third recorded attempt). ``signoff sim`` of the track bench on the extracted core then gave out_cm of 2.15, 1.49, 0.19 and 3.91 mV at tt, ss 85 C, ss -20 C and ff, the startup bench 1.55, 1.80 and 1.15 us at ss 85 C, ss -20 C and ff, and the first 10 samples of the offset bench at tt a worst common mode of 2.00 mV. The power row at tt reads 0.921 mW. The common mode still settles late in hold at ss, -20 C (design review, finding 25).

- **Servo tail in triode at ss, -20 C.** With the wider sink fingers CMC settles 14 to 17 mV lower, and the servo pair's source follows it down. Its tail then kept 141 mV of Vds against 151 mV of Vdsat at ss, -20 C (``op`` of the ota bench's deck on the schematic), and carried a few percent less. The pair's body on VSS raised its Vgs by the body effect, so the pair now sits in its own p-well on its tail node, inside a deep n-well, which gives the tail 172 mV there. CMC - VCMB moved from -1.58 to -1.62 mV.
- **Settling at ss, -20 C set by a late common-mode dip.** One whole run of the present circuit with the core as its schematic (a copy of the project whose signoff/gazelle.toml lists the core without its layout key, 03:18 to 03:38 UTC on 2026-12-26; the README gives the copy's changes) missed settle by 0.016 mV (0.516 mV) and out_cm by 0.57 mV (5.57 mV) at ss, -20 C, where the extracted core meets both. In the settle bench's waveforms the held difference is within 1 mV by 9 ns, but the output common mode falls to 76 mV under VCM at 12.5 ns and pulls the difference 2.3 mV short at 15 ns. Four copies of the same bench at the same corner on the schematic, each with one change, tried the switches and the tail: ideal 89 ohm flip switches gave 0.296 mV, flip switches boosted from VCM 0.300 mV, flip boost capacitors of 6 um in place of 9 um 0.534 mV (0.046 mV on the extracted core), and a higher VX, for more headroom on the tail (the VX replica's triode device 3 um long in place of 2 um), 0.325 mV. The dip stayed between -70 and -77 mV in each, so the flip switches' charge is a part of the first dip at 2 ns, not of this one. The saved inner nodes point at the OTA: as the step ends its slewing the folding nodes rise to 1.50 V and leave the PMOS sources 0.12 V, while the tail node and the top plates' common mode fall. The next entry finds the cause and mends it (design review, finding 26).
- **VBPC kicked by the folding nodes.** We worked the cause by hand from the saved nodes. Each PMOS cascode puts Cgs ≈ (2/3)·W·L·Cox + W·Cov ≈ (2/3)·95.4·0.35·8.4 fF + 95.4·0.25 fF ≈ 0.21 pF on VBPC, which both sides share and which a 5 uA diode drives (gm about 75 uS, so τ ≈ 0.45 pF / 75 uS ≈ 6 ns). In a full-scale hold step one folding node falls by about 0.5 V while its cascode is cut off, so VBPC is kicked by about -0.5 V · 0.21/0.45 ≈ -0.23 V, and it overshoots as the node comes back. A VBPC above its bias raises both folding nodes, which is common mode. A hand-run copy of the settle bench on the schematic at ss, -20 C with the inner nodes saved read VBPC -266 mV and then +202 mV from its bias, both folding nodes at 1.505 V, the PMOS sources down from 190 to 125 uA and the output common mode 76 mV low at 12 ns. With C from VBPC to VDD the kick should fall to about -0.5 V · 0.21/(0.45 pF + C), 43 mV at 2 pF. Copies with 2, 1 and 0.5 pF read kicks of -19, -36 and -64 mV, folding nodes of at most 1.37 V and settle errors of 0.008, 0.004 and 0.003 mV, and the second dip was gone in each. The bias generator now holds VBPC with 2 pF to VDD. ``signoff sim signoff/gazelle.toml settle --corner ss_m20C_1v62 --schematic`` then read 0.0083 mV (0.5164 before) and cm_error_mv 1.91 (7.77 before), and the extracted core 0.011 to 0.021 mV at the four corners.
- **Held common mode resting 4 to 9 mV above VCM.** The settle bench now also prints cm_hold_mv, the worst distance of the output common mode from VCM between the read 20 ns into hold and the end of the 200 ns hold, and the row out_cm_hold holds it to the 5 mV of out_cm. With the VBPC fix it read 4.0 to 6.9 mV on the schematic and 5.2 to 8.9 mV on the extracted core (``signoff sim signoff/gazelle.toml settle``, 11:10 to 11:30 UTC on 2026-12-26). The common mode crossed VCM near the read and rose for the rest of the hold (design review, finding 33). Hand-run copies at ss, -20 C on the schematic split the cause. With VCMB forced onto CMC, an ideal servo, the figure fell from 6.9 to 3.3 mV, and with the bias lines held as well to 2.6 mV, so about 4 mV came from the servo leaving VCMB under the CMC of late hold. The servo follows the mean of CMC, and at each hold edge the output common mode dipped by about 55 mV, which pulled CMC and that mean down. The dip came from the input switches. When they open, the top plates are already open, and their falling gates and p-wells pull both bottom plates down by about 0.17 V (about 75 fC on the bottom plate's 0.45 pF). At P2 that charge reaches the outputs. Copies that left the dip in place changed the figure little: flip boost capacitors of 6 um (-0.26 mV), sense and refresh capacitors of 1.2 pF (none), the servo's PMOS load 4 um long (-0.47 mV), four times the servo current (+1.3 mV) and the flip switches' boost charge drawn from the bottom plate (-0.15 mV). Capacitors from P1B to each bottom plate, which lift it as the input switch falls, took the figure to 5.8, 5.0, 4.1 and 2.7 mV at 40, 70, 100 and 150 fF, and the dip at 10 ns from -17 to -1.4 mV. The sampler now has a local inverter on P1 that drives 100 fF onto each bottom plate, so P1B carries no more load. At 150 fF that inverter over-corrected by 10.5 mV at every corner (the held common mode went to -6.1 mV at ff, -20 C), so 100 fF centres the four corners. The extracted core then read out_cm_hold of 1.59, 2.24, 2.63 and 3.83 mV at tt, ss 85 C, ss -20 C and ff, and settle 0.001 to 0.008 mV (11:47 to 11:59 UTC). The top plates are open when the bottom plates move, so the sampled charge is untouched. The inverter and the 0.2 pF that it drives add about 13 uW at tt. Its output crosses mid-rail 213 ps after P1 falls at ff, -20 C and 495 ps after at ss, -20 C, inside the P1 to P2 gap (341 and 708 ps), in hand-run copies of the settle bench. The clockgen bench first left the inverter's 10 fF of gate off its lumped P1 load. With it the P1 to P2 gap at ff, -20 C reads 0.329 ns in place of 0.331 ns and the P1E lead 0.220 ns in place of 0.218 ns, both within their rows.

Real-number model
-----------------

- **What sets the transistors' SFDR.** Before comparing, the sfdr bench ran at tt on the extracted core once as it is (reltol 1e-4, 50 ps step) and once at reltol 1e-5 and a 25 ps step (2550 s of CPU). The SFDR moved from 100.83 to 100.96 dB, so the circuit sets it and the model bench's transistor tone keeps the sfdr bench's settings. The standard settings do raise HD3 by 1.6 dB and leave numerical spurs near -105 dBc, where the tight run has every other bin under -113.5 dBc.
- **Second harmonic missing from the model.** With Ron(v) and A(vout) alone the model missed the transistors by 3.86 dB at tt, because the transistors' largest spur is HD2, which neither mechanism makes. The held output carries a part even in the held sample, which we take as an offset that grows with its square. The hold fixture gave only 24 uV/V² for it, since it lacks the next stage and the sampler's common mode, so the model bench reads it from the whole sample-and-hold with its next stage at reltol 1e-5 (44.3 uV/V², 11 uV at full scale). The model then gives HD2 -99.1 and HD3 -102.9 dBc against -99.7 and -103.0 dBc, and the agreement is 0.61 dB. The output common mode of the transistors moves by -8.1 mV/V² with the held value, and common-mode to differential conversion is the likely source of the even part, which we have not confirmed.
- **A figure refused for a missing vector.** The static deck first saved no supply voltage, and the bench refused its figure rather than print one.
- **Fault caught by the track lag, not by the agreement.** Both input switches typed 3 um wide in place of 30 um raise Ron to about 262 ohm, and the model's track lag goes from 0.78 to 1.49 ns against its 1.0 ns row. The transistors' SFDR falls to 87.0 dB on HD3, which the model does not predict from its quasi-static Ron(v), so the agreement under that fault is 11.5 dB.
- **Run time.** The model bench takes about 41 CPU minutes at tt: 17 for the block decks, 22 for the transistor tone and 2 for the model's 64 and 4096 samples. The architecture's budget is 10 minutes.
- **Fault rerunning the whole model bench.** The input switch fault was aimed at model_track_lag, which the model bench printed, so signoff ran the 41-minute bench a second time under it. The lag now comes from a lag bench of its own (benches/lag.py), which runs only the switch deck and the model's track. The model treats each hold on its own from the charge sampled at P1E's fall, so the hold cannot move the tone's phase, and the lag bench gives the hold fixed ideal values. On model/parameters_tt.txt its lag equals the full model's within 1e-9 ns (0.7797 ns), under the fault it reads 1.485 ns, and it takes about 7 s. The switch deck now also gives VX, which the model's top-plate switch needs, from the bias generator's operating point (1.0329 V at tt, as the loop deck gave).

MDAC stage
----------

The stage's figures below are from ``signoff sim signoff/front.toml BENCH`` on the schematic (the S/H's core runs as its schematic in that configuration) on 2026-12-26, or from the helper configurations under build/sim/ named with them, which hold the same cells and benches.

- **OTA gain by hand and on the bench.** The stage's OTA is the S/H's circuit sized anew for the stage's feedback factor. By hand the gain is gm1·(Rup ∥ Rdown) with Rup ≈ (gm5 + gmb5)·ro5·(ro3 ∥ ro1) and Rdown ≈ (gm7 + gmb7)·ro7·ro9. At ss, 85 C the sizing tool's single-device checks give gm1 = 0.930 mS, Rup = 7.60 Mohm and Rdown = 30.7 Mohm, so 6.08 Mohm and 75.1 dB. The tool read 4.8 dB above the S/H's measured gain at that corner, so we expected about 70 dB. The crossover is β·gm1/(2π·CL) = 0.421 × 0.930 mS / (2π × 0.7 pF), about 89 MHz. The first run of the stage_ota bench at ss_085C_1v62 gave 69.0 dB least over ±0.5 V with only 45.9 mV of margin on the NMOS cascodes, because MVBNC came out high. With the MVBNC diode widened from 1.36 to 1.65 um the bench reads 69.44 dB at ss, 85 C (84.6 mV of margin), 74.39 dB at tt, 73.57 dB at ss, -20 C and 76.58 dB at ff.
- **Sources of the stage's OTA off the S/H's density.** The stage's sources are 10.8/3.78 um fingers on the shared VBP, the bias generator's own 5 uA branch device, because a source near 4 um cannot be a finger of the 10.8/2 replica. That device carries half a replica finger within 2 %, 0.0, -0.4, +1.6 and -1.7 % off at tt, ss -20 C, ss 85 C and ff, which moves the CMC that balances the stage's OTA by up to 5.7 mV from VCMB at DC (stage_ota bench, cmc_balance_mv).
- **Stage output common mode 22 mV high on the S/H's VCMB.** The first chain run at tt (gazelle_mdac with its CMFB on VCMB) read each residue within 0.335 mV, but the stage's output common mode rose to 26.8 mV over the run and settled near 22 mV. In a hand run of the same deck the stage's CMC settled at 0.797 V against VCMB at 0.772 V. VCMB is the mean of the S/H's CMC in operation, which its servo follows, and that is 25 mV off the stage's. The stage now has a servo of its own (gazelle_mdac_servo), which drives MVCMB, the reference of the stage's CMFB. With a 2.5 uA tail it took more than 40 cycles to settle and left about 6 mV, and with 10 uA (18 uW from the stage's supply, as fast as the S/H's servo) about 7 mV. The rest is half of CMC's step between the reset and amplify phases, since a servo on the mean of CMC puts the mean, not the amplify phase, on VCM. The servo now compares MVCMB with CMC sampled in the amplify phase through a minimum boosted switch, and the sense capacitors then keep the amplify phase within a few mV of VCM (the entries below give the figures).
- **Common mode read on the switching edge.** The chain first read residue and common mode where P1S had fallen to 50 %, and the stage's switches had by then kicked the common mode by about 2 mV. The next stage samples on an early phase, so the reads are now taken where P1S's fall starts (90 % of VDD). The residue errors moved by under 0.1 mV.
- **Slow start of the stage's common mode.** From the chain's start the stage's common mode still sits 45 mV low after six cycles and comes within 5 mV of VCM after about eight more, at tt. Starting the servo's sample node and MVCMB on CMC at the operating point did not change it. The chain therefore runs fourteen warm-up cycles before its first read, which costs about a third more time, and we have not found the cause of the slow start.
- **Stage railed at start-up at ss, -20 C.** With the 1 pF sample node, front_startup at ss, -20 C found the stage's common mode still moving at the end of its 3.5 us run. In a hand run of that deck the stage's outputs sat 0.71 V above VCM from 1.8 to 2.5 us. While CMC was low the servo's pair had no tail voltage and MVCMB fell to 0.04 V, so the CMFB held CMC low and the sinks off. The outputs then lifted the floating top plates through Cf to 1.8 V, and each P2E shared that charge into MVX, which rose to 1.56 V, because MVX's replica can sink only a few uA more than its 5 uA through its triode device. The top plates' common mode then stayed far above the pair's range until the servo recovered, and the stage came within 5 mV of VCM at about 3.1 us. The run now lasts 4.2 us, so the bench can measure a start-up of up to 2.8 us, and the same corner reads 2.25 us. The lock-up itself is not removed: MVX needs a pull-down for such excursions, or the servo a floor, and both are left for the next version of the stage.
- **P2E did not lead P2.** P2E falls on CLK's rise through a NOR of CLK and P2B and two driver stages. P2 falls five stages after CLK's rise, and at ff, -20 C the first cut led it by 0.045 ns (0.14 ns at ss, -20 C) against the 0.2 ns that the P1E lead keeps. Slowing the P2 fall's pull-up on hold_bar gave 0.31 ns at ff but skewed P2 against P2B by 0.19 ns and took the P2 to P1 gap to 1.06 ns at ss, -20 C, over its 1.0 ns limit, because a slow hold_bar makes the P2 and P2B branches switch at different levels. That pull-up now takes its gate from clock_bar through two minimum inverters with a gate load, so hold_bar rises sharply, just later. P1E and P1 are released by P2B, so every gap keeps its value: the P2E lead was 0.233 ns at ff and 0.516 ns at ss, -20 C (0.239 and 0.523 ns with the NOR of the entry on slow benches), and CLK to P2 is 1.473 ns at ss, -20 C as before.
- **Sample-and-hold benches slower with the P2E gate.** The clean run with the stage took 1785 s of wall time against 30 minutes, because every bench of signoff/gazelle.toml ran slower than in the clean runs before: track by about 1.6 times, the model bench 1.35 times and startup 4.7 times at tt and 6.5 times at ff. Hand runs of the startup deck at tt took 347 s as it was and 91 s with the clock generator of commit 893097d. Removing parts of the new clock generator, only the P2E gate with any load on its output brought it back near 100 s. Loading the stage's phase outputs, buffering the NOR's output and a keeper on its stack node did not. The NOR's series pull-up had its P2B device next to the output, and with the two devices swapped the same deck takes 115 s. We do not know why ngspice spent the time there. With the swap the sample-and-hold's clock rows moved by under 1 ps, and the P2E lead grew by 6 ps. The swapped stack node then floated through the track phase, and P2B's rise kicked it over VDD, so the CLK device saw 2.178 V at ff and 1.980 V at tt in the clean run of ad4be24 (stress bench). A minimum PMOS gated by P2E now holds that node at VDD in track, and the stress bench reads 2.067 V at ff and 1.900 V at tt again, from the nodes of the entries above.
- **Loop crossover short at ss, 85 C.** By hand, f_c = β·gm1/(2π·CL). At tt β = 0.422 and gm1 = 0.989 mS, and the simulated 80.3 MHz implies an effective load of 0.83 pF, against 0.68 pF in the budget (next stage 0.25, sense 0.295, Cf in series with the top plate 0.131). The other 0.15 pF are drains, switches and wiring, which we inferred from the difference and did not measure. At ss, 85 C gm1 was 0.875 mS with a 140 uA tail, so the estimate was 71 MHz, and the stage_loop bench read 67.5 MHz against 75 MHz. We tried three changes on that bench at ss, 85 C. A tail of 160 uA (eight fingers, sources of 25 fingers) gave 72.6 MHz. PMOS cascodes of 90 in place of 135 um on top of it gave 72.6 MHz again and 1.2 dB less gain, so the cascodes' drains are not what loads the output, and that change was dropped. A tail of 180 uA (nine fingers, sources of 27 fingers, the pair unchanged at 14 fingers, so 6.4 uA a finger) gives 77.0 MHz with 66.1 degrees, and the stage's OTA keeps 69.7 dB at that corner. The stage's power at tt rose from 0.47 to 0.54 mW. The sizing tool now takes the 0.83 pF that the bench sees as the stage's load. The MVX replica still runs a pair finger at 5 uA, so the tail node sits about 10 mV off the S/H's, well inside the tail's 159 mV of margin.
- **Stage common mode over 5 mV at ff.** With the 180 uA tail the chain read the stage's common mode 5.7 mV above VCM at ff, -20 C, and front_startup found it never within 5 mV there. The servo's sample switch injects about 0.4 fC into its sample node when P1S falls, about 1 mV on 0.4 pF, and the servo then holds MVCMB that much under the CMC it should follow, which lifts the amplify phase's common mode by as much. With 1 pF on the sample node the same corner reads 4.55 mV and front_startup 1.80 us. The rest, 3 to 4.5 mV over the corners and always above VCM, we take to be the CMFB's own switch charge on its 0.29 pF sense capacitors, which we have not confirmed.
- **Stage noise over its budget.** The sampled kT/C is 2kT·0.536 pF/(0.453 pF)², 147 uV by hand and 147.1 uV on the bench. By a spot breakdown at 10 MHz the pair is about 68 % of the OTA's thermal noise, and over a noise bandwidth of π/2 × 80 MHz that gives about 143 uV at the input, inside the 150 uV line. The pair's flicker noise, which the budget has no line for, adds about 124 uV: its area is 21 × 0.5 = 10.5 um² a side (the S/H's is about 60 um²), and its corner lies near 10 MHz. The bench reads 239.6 uV against 210 uV. With kT/C fixed by the 0.5 pF load, the flicker part must fall to about 45 uV, roughly five times the pair's area, which would break β ≥ 0.42. This row stays open. The bench reads the top plate's capacitance at 10 MHz (0.083 pF), because at 1 MHz the folding nodes follow the output and the pair's gate-drain capacitance reads 0.134 pF. At 1 MHz the total would be 243.8 uV.
- **Comparator without a decision at tt.** The first cut shorted the input plates in compare and left the threshold plates floating in sample. The switches' kicks took the top plates from the reset level of 0.7 V to 0.5 V, where the NMOS pair of the latch carries almost nothing, and it had not decided 2.4 ns after the edge. Every bottom plate now goes to VDD in compare, which lifts the top plates' common mode by about 0.65·(VDD - VCM).
- **Threshold plates late.** With the threshold plates on boosted switches their turn-on took about 0.4 ns, so the latch saw the input step alone and decided wrongly. The threshold plates now sample the references crossed in the sample phase and are lifted by their own PMOS at the same edge.
- **Comparator slow at ss, -20 C.** By hand the decision takes about 0.25 ns to the latch clock, 0.15 ns of integration, six regeneration time constants of about 60 ps and 0.1 ns of output, about 0.85 ns. With the latch clock three inverters after the lift it took 1.20 ns, since at 1.62 V the supply is about Vtn + \|Vtp\| and the latch regenerates in weak inversion near 0.8 V. The clock now fires one gate after the lift, and the pair and the cross-coupled NMOS went from 2 to 8 um and from 1 to 4 um. The delay is 0.85 ns at ss, -20 C.
- **Threshold set by the lift widths.** The latch fires while the plates still rise, so the threshold followed the ratio of the threshold-plate to the input-plate lift width: -26 to -29 mV at 0.25, -10 to -14 mV at 0.3 and +3 mV at 0.35. We kept 0.35, so the threshold depends on that device ratio as well as on the capacitor ratio of one to four 1 um units (0.5 V × 2.645/10.58 fF = 125.0 mV at any MIM corner). The nominal threshold is within 2.2 mV of 125 mV at every corner.
- **Comparator mismatch.** By hand the 8/0.2 um pair has a σVth of about 3.6 mV, 5.1 mV for the pair's difference, 10.4 mV at the input through Ctot/Cm ≈ 2.05, and with the cross-coupled NMOS about 12 mV. The first 30-sample run gave σ 26.3 mV (-71.6 to +85.9 mV at 3σ). Fixed offsets in series with each gate gave referral factors of 2.0 for the pair, 0.85 for the cross-coupled NMOS, 0.05 for the cross-coupled PMOS and 0.3 for the lift PMOS, and the kit's mismatch at L = 0.15 um is 1.4 to 1.6 times its area law. The larger pair and cross-coupled NMOS, boost capacitors of 3 um and junction areas on every device gave σ 10.7 mV, -31.9 to +32.2 mV at 3σ, in signoff's 30-sample run at tt. We did not separate which change made the last part of that difference.
- **Comparator reset level.** The comparators were sized with their top plates reset to 0.6 to 0.9 V. MVX, the stage's top-plate level, is 0.89 V at tt but 1.17 V at ss, 85 C, so the comparators reset to VCM instead.
- **Comparator power and overshoot.** A comparator takes 14.1 uW at tt, 5.6 uW of it in its boosted switches and 4.5 uW in its gates, so the two take 28 of the 40 uW that the budget gives the comparators and the logic. At ff the lifted plates reach VDD + 0.17 V for about 0.1 ns at P2E's rise and the pair's drains VDD + 0.23 V for about 50 ps. No row of the stage measures device stress yet.
- **Reset test blind to a synchronous reset.** A reset made synchronous in a scratch copy of the logic first gave no unknown output, because the reset testbench started CLK with a step from X to 0, which Icarus counts as a falling edge that no chip sees. The testbench now starts CLK high, and that copy gives 31 failures and 144 unknown outputs.
- **Undecided cycles.** A cycle in which a comparator does not decide leaves every select off in P1, and the register then holds D = 0 with ERR set. The residue of that cycle is not 2·Vin, which the chain bench would show as an error of up to Vref/2. No such cycle occurred in the chain runs.

Testbenches
-----------

- **Duplicate switch definition.** Listing gazelle_cmfb as a cell made signoff copy gazelle_bootswitch into the cell file twice, and ngspice read its internal parameters as instance parameters. Only leaf blocks are listed now, and the decks include gazelle_cmfb.
- **Holding resistors outweighed by leakage.** A 1 Tohm resistor on CMC or a top plate is weaker than junction gmin and switch leakage, and the OTA's operating point came out with its outputs at 1.6 V. The ac benches hold the top plates at VX and CMC by a slow common-mode servo through 1 Gohm, which keeps every holding pole below 100 Hz.
- **Start-up bench stalled.** The first startup run had not finished 1.2 us of simulation in 10 minutes. With both inputs on VCM the next-stage model took its precharge sign from a zero input difference, and the sign chattered at every time step. The startup bench now precharges the load to a fixed full-scale sign, and 6 us take 2.5 minutes.
- **Planted fault not caught.** With the output reset moved onto P2 the outputs are shorted in hold, their common mode leaves the 5 mV window, and the track bench prints no figure. signoff counts a missing figure under a fault as an error, not as a fail, so this fault is a listed miss. A second fault, a copy slip in one input device's width, moves the held samples by 65 mV with the common mode in its window, and it is caught.
- **Own diagnostic runs disagreed with signoff.** A deck run by hand gave the output common mode 25 mV away from what signoff's run of the same deck gave, because signoff's ``.spiceinit`` sets ``ngbehavior=hsa``. Diagnostic runs now copy that file.
- **ngspice limits.** meas does not read .noise results, so the noise bench integrates its two bands with two .noise runs. A save list made for a transient also limits a later .ac, so the loop bench saves everything.
- **Hold loop read with a flip switch off.** On the extracted core at ss, -20 C the loop bench gave a crossover of 17 MHz and 9 degrees of margin. In .op the flip switch's gate sat at 1.35 V against its capacitor top at 1.78 V, with the output at 0.81 V, so the switch was off and the loop open. A boosted gate has no DC path in hold, and its level in .op was set by leakage once only the capacitor top was held. The loop and noise benches now hold the gates of every switch that is on in hold as well, and the same corner gives 74 degrees.
- **Start-up read from device currents.** The startup bench read the OTA tail current by its device name, which the drawn core's extraction renumbers. It now reads the supply current, averaged over each clock cycle, since a sample of it 1 ns before each clock rise carried a few percent of switching noise from cycle to cycle.
- **Margins read on the drawn core.** The ota bench's margin probes name devices, which the extraction renumbers, so they are read on a schematic copy of the OTA in the same bench at the same bias and inputs. At tt its outputs agree with the core's within 0.03 mV at ±0.5 V, but at the crossings they differ by up to 85 mV (fs_027C_1v80), as the drawn devices' gain differs by up to about 1 dB there, so the margins at ±0.5 V are the copy's own and are read at a slightly different output. The bench prints that difference as copy_offset.
- **Loop bench without an operating point.** Once the bias generator's servo drove VCMB from CMC, the loop bench's servo on CMC, which was referred to VCMB, closed a loop of unity gain through the two, and .op found no solution at ss, -20 C (the output common mode came out at 1.55 V and no crossover was found). The loop and noise benches now refer that servo to CMC's own value at the end of the transient, and the same corner gives 74.0 degrees. At tt every printed figure of both benches came out as before. The ota bench's servo on CMC, also referred to VCMB, left .op unfinished after 5 minutes at ss, -20 C in signoff/core.toml, so it is now referred to VCM with a gain of 100, and the four corners give the same gains as before within 0.01 dB. In the whole run, at signoff/gazelle.toml's reltol of 1e-4, .op at ss, -20 C still fell back to a transient operating point at every step and the bench stopped at its 10-minute limit without a figure. A .nodeset, a servo gain of 10 and the bias servo fed from the holding node each left the fallback in place, so the bench's limit was raised to 60 minutes. The entry on the ota bench's operating points below finds the cause.
- **Whole schematic run refused by ngspice.** With the core as its schematic (its layout key removed), signoff wrote gazelle_bootcell into the netlist twice, once as a cell of [library] and once from the core's schematic files, and ngspice read the cell's inner parameters as instance parameters and stopped every bench that holds the core. The copy used for the schematic run leaves the cell out of [library] and drops the decks' ``.include`` of it, so the core's files bring the one definition. The switch_ron deck then had no switch cell and the model bench refused a cell outside [library], so those two benches have no schematic figure. The committed configuration, which extracts the core, is unchanged. Moving the cell out of [library] in the committed configuration left the decks' own ``.include`` of it in place, and with the core's copy that failed the same way. The cell's derived widths were .param lines inside the subcircuit, and ngspice skips a repeated definition cleanly only without them, so they are now defaults on the subcircuit line. ``signoff sim signoff/gazelle.toml settle --corner ss_m20C_1v62 --schematic`` then runs with a warning that the repeated definition was skipped, and LVS of the core still matches.
- **Runs on the extracted core are slow.** With the drawn core's extraction in every bench, the sfdr bench took about 27 CPU minutes a corner against 3.6 on the schematic, and one offset sample about 3 minutes against 45 s, because the extraction gives every finger its own device (497 transistors in place of about 90 multi-finger instances) and adds some 500 small wiring capacitors. The first whole run on the extracted core stopped the settle and sfdr benches at their time limits, so the benches' minutes were raised (sfdr 40, startup 40, track 30). A whole clean CI run then took 78 minutes on this machine's 8 cores (478 CPU minutes), which would not fit CI's 120 minutes on 2 cores.
- **Operating points of the ota bench.** ngspice solves every op from zero, and a run of the ota bench makes 30 of them, 27 op commands and one inside each ac point. On the extracted core, direct Newton iteration and dynamic gmin stepping failed on all 30 at every corner in signoff/gazelle.toml and in signoff/core.toml, and true gmin stepping finished them everywhere except at ss, -20 C. There, at the reltol of 1e-4 in signoff/gazelle.toml, true gmin stepping failed too. Source stepping finished 18 of the 30, and the other 12 fell back to a transient operating point, which ends 10 us after a start from zero and is not a DC solution. In it the CMFB's bottom plate sat at 2.15 V in place of 0.80 V, and the differential output was 47 uV off at zero input. The Newton steps on the input then read the high point at 0.487 V instead of 0.5 V. That gave 65.78 dB there and a least margin of 77.10 mV, and the run took 259 CPU seconds.

  Two things held up the stepping. The clock generator alone needs 302 Newton iterations from zero at ss, -20 C against ngspice's limit of 100, and with it in the bench dynamic gmin stepping stalled at 1.1e-8 S. The stepping completes once the clock generator's six outputs are given as nodesets at their hold levels. On the schematic core a second stall at 3.6e-7 S came from the common-mode servo, whose gain of 100 had no bound. With 4e-7 S on every node it drove CMC to 30 V, the bias servo that follows CMC pulled VBNC down to 0.79 V, and the outputs sat at 1.46 V.

  The bench now starts P1 to P2B at their hold levels by .nodeset. Its servo is bounded by a tanh to 0.8 V either side of VCM, with its gain near VCM still 100. The OTA deck of the model bench has the same two changes. Every op now finishes by dynamic gmin stepping, with no failed stepping and no transient operating point, at the four corners in both configurations, at the six crossings and on the schematic core. Gains and margins are unchanged to the printed digits (0.001 dB, 0.001 mV) everywhere except ss, -20 C in signoff/gazelle.toml, where the figures are now those of signoff/core.toml, 65.691 dB and 77.195 mV. A run takes 23 to 41 CPU seconds in place of 74 to 259 (`signoff sim CONFIG ota --corner CORNER -j 1` on the extracted core, 11:19 to 12:11 UTC on 2026-12-26), so the bench's limit is 3 minutes in both configurations.
- **Starting near the steady state.** The transient benches forced CMC and both outputs to 0.8 V at time zero. The CMC that balances the OTA lies 20 mV or more from that at some corners, so the output common mode started 10 to 30 mV off and converged by about 0.8 a cycle. At ss, -20 C the held common mode 20 ns into hold still moved by 0.35 mV a cycle after twelve cycles. The benches now hold CMC at time zero through a bounded servo on the output common mode and a switch that opens after the first step, so the CMFB's capacitors start charged as they would be after many cycles. In the settle bench on the extracted core the held common mode then stayed within 0.5 mV of its twelfth-cycle value from the fourth cycle on at tt, ss -20 C and ff. A first version drove CMC with an unbounded current and no switch. On the core with fewer fingers it found an operating point with CMC at 78 V at ss, 85 C, and the loop bench then gave no common-mode crossing, so the servo is now a bounded voltage through a switch, as in the ota bench.
- **Fewer warm-up cycles.** With that start the settle, offset, stress, loop and noise benches run six cycles before their read in place of twelve. At tt on the extracted core the offset figures of two mismatch samples moved by under 0.001 mV and their common mode by up to 0.18 mV, and the loop and noise figures not at all. The sfdr bench was tried with six as well: at ss, 85 C its SFDR fell from 77.55 to 72.16 dB, with the spurs next to the tone and at half the sample rate, because the common mode at the reads still moved by 2 mV over the record. The sfdr and track benches and the model's tone therefore keep twelve cycles, and with them the same deck gave 77.76 dB. Start-up settles in under 1.5 us at every corner, so the startup bench stops at 3.5 us in place of 6 us and still sees ten settled cycles.
- **Solver and time step.** The decks used ngspice's default sparse solver and, by giving only a step of 0.05 ns, a largest time step of 0.05 ns. We ran the settle bench at tt on the extracted core four ways: as it was, 156 s of CPU; with KLU, 129 s; with steps of up to 0.2 ns, 84 s; with both, 58 s. error_mv, cm_error_mv and cm_hold_mv agreed within 0.001 mV in all four. The step stays 0.05 ns and ngspice still shortens it at every edge. On the same circuit, before against after at tt, the track bench gave function 0.8767 against 0.8768 mV and power 0.93976 against 0.93978 mW, the loop bench 74.343 against 74.343 degrees, the noise bench 161.74 uV both times, and the sfdr bench at ss, 85 C 77.55 against 77.76 dB, each a small share of its margin. At tt the SFDR read 105.6 against 103.2 dB, a change at the level of the numerical spurs that the real-number model notes describe and well inside the margin of the sfdr and sfdr_66 rows. The model's transistor tone keeps steps of at most 0.05 ns, the setting at which its SFDR was checked against a ten times tighter run. The noise bench keeps the default solver, because KLU breaks .noise.
- **CI time.** The clean run of commit ebc17c6 took 5167 s of wall time on 8 cores while other simulations shared the machine, and its runs summed to about 440 minutes (README, CI time). The lag bench, the ota bench's operating points, the fewer fingers, the start near the steady state, the shorter warm-ups, KLU and the longer steps between edges together brought a trial run of commit a1b3adc to 848 s of wall time, with 51 minutes of CPU for the whole of .ci/run. The model bench is now the longest run, at 443 s, and it sets the critical path of the spec check.
