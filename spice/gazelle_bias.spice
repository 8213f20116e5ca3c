.subckt gazelle_bias IREF VBNC VBP VBPC VTAIL VX VCMB CMC MVBPC MVBNC MVX VDD VSS

* REFERENCE
XM1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=2 ad=0.725 as=0.725 pd=3.08 ps=3.08      $ 10 uA in, 5 uA a finger out
XM2 VBPC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.363 as=0.363 pd=3.08 ps=3.08
XM3 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=4 ad=1.45 as=1.45 pd=6.16 ps=6.16

* PMOS CASCODE GATE
* The cascode replica sits on a source replica 1.13 times as strong as half a source finger, so it
* runs in triode at about two thirds of the source Vdsat. The source margin then tracks the source Vdsat
* over the corners (99 to 156 mV), where a long diode alone left 13 mV on the cascode at ss, 85 C. The
* replica has the finger's width, so it shares the finger's narrow-width threshold.
XM22 PCR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=3.54 ad=3.132 as=3.132 pd=22.18 ps=22.18     $ W/L of 1.13 half source fingers at 5 uA
XM4 VBPC VBPC PCR PCR sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ cascode length, body on source as in the OTA
* The cascode gates couple each folding node's slewing swing into VBPC, which both sides share. Bare,
* it was kicked by -270 and +200 mV after a full-scale hold step, and the +200 mV put both PMOS
* sources in triode, a common-mode dip of 76 mV at ss, -20 C. 2 pF to VDD keeps the kick near 20 mV.
XC3 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                   $ 2 pF

* PMOS SOURCE GATE
* Cascoded replica, so the source replica sees the same Vsd as the OTA sources. The source and tail
* replicas run at 20 uA, on two source fingers and one tail finger, because replicas of a quarter of
* that area set the output common mode by their mismatch (sigma 4.6 mV in the 30-sample offset run).
XM5 VBP VBPC PC1 PC1 sky130_fd_pr__pfet_01v8 w=21.2 l=0.35 nf=2 ad=6.148 as=6.148 pd=21.78 ps=21.78   $ two cascode fingers
XM6 PC1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=21.6 l=2 nf=2 ad=6.264 as=6.264 pd=22.18 ps=22.18   $ two source fingers, 20 uA

* PMOS BRANCHES
* The 5 uA branches take half a source finger at the finger's width. L is 3.78 um, not 4 um, because
* a 4 um device carried 6 % less than half a 2 um finger at the same gate and Vsd.
XM7 PC2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=3.78 ad=3.132 as=3.132 pd=22.18 ps=22.18   $ half a finger's current within 2 % over the corners
XM8 VBNC VBPC PC2 PC2 sky130_fd_pr__pfet_01v8 w=5.3 l=0.35 ad=1.537 as=1.537 pd=11.18 ps=11.18
XM11 PC5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=21.6 l=2 nf=2 ad=6.264 as=6.264 pd=22.18 ps=22.18   $ two source fingers, 20 uA
XM12 VTAIL VBPC PC5 PC5 sky130_fd_pr__pfet_01v8 w=21.2 l=0.35 nf=2 ad=6.148 as=6.148 pd=21.78 ps=21.78
XM13 PC6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=3.78 ad=3.132 as=3.132 pd=22.18 ps=22.18
XM14 VX VBPC PC6 PC6 sky130_fd_pr__pfet_01v8 w=5.3 l=0.35 ad=1.537 as=1.537 pd=11.18 ps=11.18

* NMOS CASCODE GATE
* Same scheme as the PMOS side: a long diode on a sink replica in triode. The replica has 1.43 times
* the current density of a sink finger, where 1.25 served 2.8 um fingers, because at the same density
* the 12.6 um fingers need 12 to 18 mV less Vgs than 2.8 um ones, and the 8.16 um cascode fingers want
* VBNC about 10 mV lower than the 1.36 um ones did.
XM23 NCR VCMB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 1.43 sink fingers of current density at 5 uA
XM15 VBNC VBNC NCR VSS sky130_fd_pr__nfet_01v8 w=1.36 l=4 ad=0.394 as=0.394 pd=3.3 ps=3.3         $ long for the sink margin

* SINK GATE SERVO
* VCMB follows the CMC that balances the OTA, so the switched-capacitor CMFB, which copies VCMB - VCM
* onto its sense capacitors, leaves the outputs on VCM. A sink replica left the output common mode off
* by its own mismatch and by the corner (9 mV at ff, -20 C on the extracted core). The servo's offset
* is the output common-mode error now, so its pair is large and its load long.
* The pair sits in its own p-well on SERVOT, inside a deep n-well. With its body on VSS the body effect
* raised its Vgs until the tail kept 141 mV against 151 mV of Vdsat at ss, -20 C.
XM9 SERVOT IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=2 ad=0.725 as=0.725 pd=3.08 ps=3.08   $ 10 uA tail, follows the VCMB kicks of the CMFB hold switches within a cycle
XM10 SERVOA CMC SERVOT SERVOT sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=11.6 as=11.6 pd=42.32 ps=42.32   $ weak inversion for tail headroom at ss, -20 C, 160 um2 for the offset
XM16 VCMB VCMB SERVOT SERVOT sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=11.6 as=11.6 pd=42.32 ps=42.32
XM17 SERVOA SERVOA VDD VDD sky130_fd_pr__pfet_01v8 w=43.2 l=2 nf=8 ad=12.528 as=12.528 pd=45.52 ps=45.52   $ wide, so the diode sits near VCMB
XM24 VCMB SERVOA VDD VDD sky130_fd_pr__pfet_01v8 w=43.2 l=2 nf=8 ad=12.528 as=12.528 pd=45.52 ps=45.52

* TAIL GATE
XM18 VTAIL VX NC3 VSS sky130_fd_pr__nfet_01v8 w=15 l=1 nf=4 ad=4.35 as=4.35 pd=16.16 ps=16.16   $ four pair fingers, set the tail replica Vds
XM19 NC3 VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=4.76 l=1 ad=1.38 as=1.38 pd=10.1 ps=10.1   $ one tail finger, 20 uA

* INPUT COMMON MODE
* Self-cascode pair replica: the lower device sits in triode, so VX is the pair Vgs plus the tail Vdsat
* plus about 150 mV. The margin covers the 20 to 40 mV dip of the top plates in hold, which with
* 50 mV left the tail near triode and moved the output common mode between track and hold.
XM20 VX VX NC4 VSS sky130_fd_pr__nfet_01v8 w=3.75 l=1 ad=1.088 as=1.088 pd=8.08 ps=8.08            $ one pair finger
XM21 NC4 VX VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1 VX VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                     $ 2 pF holds VX against the top-plate charge

* STAGE CASCODE GATES
* The MDAC stage's OTA shares VBP and VTAIL, but its cascodes are longer than these, so it takes its
* own cascode gates from replicas of the same kind. Each triode replica is a copy of the sample-and-hold's,
* at the same current, so it drops the same voltage, and only the diode is of the stage's cascode length.
XM25 MVBPC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.363 as=0.363 pd=3.08 ps=3.08      $ 5 uA
XM26 MPCR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=3.54 ad=3.132 as=3.132 pd=22.18 ps=22.18    $ as XM22
XM27 MVBPC MVBPC MPCR MPCR sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98     $ stage cascode length, body on source as in the stage's OTA
XC4 MVBPC VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                  $ 2 pF against the folding nodes' kick, as on VBPC
XM28 MPC7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=3.78 ad=3.132 as=3.132 pd=22.18 ps=22.18    $ 5 uA branch
XM29 MVBNC VBPC MPC7 MPC7 sky130_fd_pr__pfet_01v8 w=5.3 l=0.35 ad=1.537 as=1.537 pd=11.18 ps=11.18
XM30 MVBNC MVBNC MNCR VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.479 as=0.479 pd=3.88 ps=3.88         $ as XM15, for the stage sinks' margin
XM31 MNCR VCMB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ as XM23

* STAGE INPUT COMMON MODE
* One finger of the stage's pair on a copy of the VX replica's triode device, whose gate is on VX, so the
* stage's tail node sits where the sample-and-hold's does and the shared VTAIL gives it 20 uA a finger.
XM32 MPC8 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=3.78 ad=3.132 as=3.132 pd=22.18 ps=22.18    $ 5 uA branch
XM33 MVX VBPC MPC8 MPC8 sky130_fd_pr__pfet_01v8 w=5.3 l=0.35 ad=1.537 as=1.537 pd=11.18 ps=11.18
XM34 MVX MVX MNC4 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ one stage pair finger
XM35 MNC4 VX VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ as XM21
XC5 MVX VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                                $ 1 pF holds MVX against the stage's top-plate charge

* CMFB REFERENCE
XC2 VCMB VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                               $ 1 pF, the CMFB hold switches kicked a bare VCMB by 260 mV

* WIRE LOADS
C1 VX VSS 10f
C2 VCMB VSS 10f
C3 PCR VSS 5f
C4 NCR VSS 5f
* Isolated p-well of the servo pair to its deep n-well on VDD, about 80 by 8 um
C5 SERVOT VDD 235f
C6 MVX VSS 10f
C7 MPCR VSS 5f
C8 MNCR VSS 5f
.ends gazelle_bias
