.subckt gazelle_bias IREF VBNC VBP VBPC VTAIL VX VCMB VDD VSS

* REFERENCE
XM1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=2 ad=0.725 as=0.725 pd=3.08 ps=3.08      $ 10 uA in, 5 uA a branch out
XM2 VBPC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.363 as=0.363 pd=3.08 ps=3.08
XM3 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.363 as=0.363 pd=3.08 ps=3.08

* PMOS CASCODE GATE
XM4 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ weak diode, Vsg is the cascode Vsg plus the source margin

* PMOS SOURCE GATE
* Cascoded replica, so the source replica sees the same Vsd as the OTA sources.
XM5 VBP VBPC PC1 PC1 sky130_fd_pr__pfet_01v8 w=5.3 l=0.35 ad=1.537 as=1.537 pd=11.18 ps=11.18        $ one cascode finger
XM6 PC1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38                $ one source finger, 5 uA

* PMOS BRANCHES
XM7 PC2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM8 VBNC VBPC PC2 PC2 sky130_fd_pr__pfet_01v8 w=5.3 l=0.35 ad=1.537 as=1.537 pd=11.18 ps=11.18
XM9 PC4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM10 VCMB VBPC PC4 PC4 sky130_fd_pr__pfet_01v8 w=5.3 l=0.35 ad=1.537 as=1.537 pd=11.18 ps=11.18
XM11 PC5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM12 VTAIL VBPC PC5 PC5 sky130_fd_pr__pfet_01v8 w=5.3 l=0.35 ad=1.537 as=1.537 pd=11.18 ps=11.18
XM13 PC6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM14 VX VBPC PC6 PC6 sky130_fd_pr__pfet_01v8 w=5.3 l=0.35 ad=1.537 as=1.537 pd=11.18 ps=11.18

* NMOS CASCODE GATE
XM15 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ weak diode, Vgs is the cascode Vgs plus the sink margin

* SINK GATE
* Cascoded replica, so the sink replica sees the OTA sink Vds.
XM16 VCMB VBNC NC2 VSS sky130_fd_pr__nfet_01v8 w=1.36 l=0.5 ad=0.394 as=0.394 pd=3.3 ps=3.3        $ one cascode finger
XM17 NC2 VCMB VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=4 ad=0.812 as=0.812 pd=6.18 ps=6.18         $ one sink finger; VCMB is the CMC that gives 90 uA

* TAIL GATE
XM18 VTAIL VX NC3 VSS sky130_fd_pr__nfet_01v8 w=3.75 l=1 ad=1.088 as=1.088 pd=8.08 ps=8.08         $ one pair finger, sets the tail replica Vds
XM19 NC3 VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1.19 l=1 ad=0.345 as=0.345 pd=2.96 ps=2.96        $ one tail finger

* INPUT COMMON MODE
* Self-cascode pair replica: the lower device sits in triode, so VX is the pair Vgs plus the tail Vdsat
* plus about 150 mV. The margin covers the 20 to 40 mV dip of the top plates in hold, which with
* 50 mV left the tail near triode and moved the output common mode between track and hold.
XM20 VX VX NC4 VSS sky130_fd_pr__nfet_01v8 w=3.75 l=1 ad=1.088 as=1.088 pd=8.08 ps=8.08            $ one pair finger
XM21 NC4 VX VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1 VX VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                     $ 2 pF holds VX against the top-plate charge

* CMFB REFERENCE
XC2 VCMB VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                               $ 1 pF, the CMFB hold switches kicked a bare VCMB by 260 mV

* WIRE LOADS
C1 VX VSS 10f
C2 VCMB VSS 10f
.ends gazelle_bias
