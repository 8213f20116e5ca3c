Port note
=========

The hold amplifier is the NMOS-input folded-cascode OTA of "Design of Folded Cascode OTA in Different Regions of Operation through gm/ID Methodology" (Daoud Dammak, Bensalem, Zouari, Loulou), section II. The paper sizes it by the gm/ID method in 0.35 um CMOS on ±1 V and ±2 V with a single-ended output. We keep its topology and its sizing flow, with its gain and GBW equations (1) to (4), and carry it onto SKY130 at 1.8 V. This note records each change and its reason.

Single 1.8 V supply
-------------------

The paper's split supplies give the stack about 2 V or 4 V. We have 1.62 V at the low corner, so every device of the cascode stack is sized for its Vds margin first. The sources and sinks run 110 to 125 mV above Vdsat at ss, -20 C, which is what an output swing of 0.55 to 1.05 V leaves. The input common mode can't be the output common mode (0.8 V), because the pair and its tail have no headroom there at ss, -20 C. The top plates therefore sit at VX, a bias that the generator makes as a replica of the pair Vgs plus the tail Vdsat plus about 150 mV (1.04 V at tt). The margin covers the dip of the top plates when the top-plate and input switches open.

Fully differential output and switched-capacitor CMFB
-----------------------------------------------------

The paper's OTA has a single-ended output with a current-mirror load. A flip-around sample-and-hold needs a differential output, so both cascode branches are outputs and the NMOS sinks become the common-mode control. The CMFB is switched-capacitor, since a continuous-time sense amplifier has no headroom at 1.62 V and would load the outputs with its own pole. Its sense capacitors (800 fF) stay on the outputs, and its refresh capacitors (also 800 fF) sit across the outputs in track and are recharged to VCM - VCMB in hold, so hold sees only the sense capacitors. The sense capacitors are large because they also narrow the hold noise bandwidth, and because a small sense capacitor against the 3.4 pF of sink gate on CMC multiplies any shift of CMC at the outputs. The whole sink is on CMC, because the common-mode error of this CMFB is the sink current error over the gm on CMC.

Bootstrapped switches
---------------------

The paper has no switches. Ours sit between 0.45 and 1.15 V, where a transmission gate does not conduct at ss, -20 C and 1.62 V (Vtn with body effect about 0.9 V, \|Vtp\| about 0.95 V). Every such switch is a bootstrapped NMOS whose boost capacitor is charged to VDD in its off phase. Each switch lies in its own p-well inside a deep n-well, and the p-well is tied to the boost capacitor's bottom plate, so it follows the switch's reference terminal while the switch is on and sits on VSS while it is off. No junction can then be forward-biased by the signal in hold, and the input switches' Ron changes by under 0.5 ohm over the input range. The reference terminal is IN for the input switches, the output for the flip and reset switches, and VCM for the top-plate and CMFB switches, so no switch takes boost charge from VX, CMC or VCMB.

Device lengths forced by the PMOS threshold
-------------------------------------------

SKY130's pfet_01v8 has \|Vt\| of about 1.0 V at L >= 0.5 um and 1.1 V at ss, -20 C. The PMOS cascodes are therefore short (L = 0.35 um) with their body on their source in their own n-well, so VBPC stays above ground at ss, -20 C and the folding pole stays above the loop crossover. The gain comes from long PMOS sources (L = 2 um), the input pair at L = 1 um and long NMOS sinks (L = 4 um), which also set the flicker noise. The paper's 0.35 um process had no such constraint.

Bias generator
--------------

The paper biases its cascodes from a simple current mirror. We use a wide-swing cascode generator from the 10 uA reference. Each replica is one or two fingers of the OTA device it biases, at the OTA's own current a finger, so the OTA devices are integer numbers of replica fingers. The 5 uA branches, half a finger's current, use a longer device of a finger's width. The source and sink replicas are cascoded so they see the OTA's own Vds. Each cascode gate comes from a diode at the cascode's own length, stacked on a triode replica of a source or sink at a little more than a finger's current density, which runs near its Vdsat. VBPC, which both cascode gates share, is held by 2 pF to VDD against the folding nodes' swing in slewing. The margin of the sources and sinks then tracks their Vdsat over the corners, which the paper's simple mirror bias would not do on a 1.62 V stack.

The MDAC stage's amplifier
--------------------------

The 1.5-bit MDAC stage that follows the sample-and-hold runs on the same circuit, but the S/H's drawn OTA can't serve it as it stands. Its input pair presents about 0.45 pF a side, so with Cs = Cf = 0.22 pF the feedback factor Cf/(Cs + Cf + Cin) would be about 0.25, and with the S/H's 0.8 pF sense capacitors the loop would cross near 38 MHz at tt. Larger capacitors would break the S/H's 0.5 pF load. The stage's OTA (gazelle_mdac_ota) is therefore the same topology with the same replica bias scheme, sized anew by the sizing tool for gain first and then for β. Its sources are 23 fingers of 10.8/3.78 um, the bias generator's own 5 uA branch device on the shared VBP, for gain. Its PMOS cascodes are 0.5 um and its NMOS cascodes 1 um long, with their own gates MVBPC and MVBNC from replicas in the bias generator. Its pair is 14 fingers of 1.5/0.5 um, whose 63 fF of Cin keep β at 0.42. Its tail and sinks keep the S/H's finger densities. The tool aims at 70 dB at ss, 85 C, because its estimate read 4.8 dB above the S/H's measured gain there.

The stage's CMFB is the S/H's gazelle_cmfb with its capacitors at 12 um (0.29 pF), set through subcircuit parameters, and its phases swapped: the refresh capacitors sit across the outputs while the stage samples and are recharged while it amplifies. Its reference MVCMB comes from a servo of its own (gazelle_mdac_servo) on the stage's CMC sampled in the amplify phase, because the S/H's VCMB follows the S/H's own CMC.
