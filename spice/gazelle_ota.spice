.subckt gazelle_ota INP INN OUTP OUTN CMC VBP VBPC VBNC VTAIL VDD VSS

* TAIL AND INPUT PAIR
XM0 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=47.6 l=1 nf=10 ad=13.804 as=13.804 pd=50.5 ps=50.5   $ 200 uA in 10 replica fingers of 20 uA, for the crossover at ss, 85 C
XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=75 l=1 nf=20 ad=21.75 as=21.75 pd=80.8 ps=80.8   $ 5 uA a finger as in the VX and tail replicas; W*L 75 um2 for flicker
XM2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=75 l=1 nf=20 ad=21.75 as=21.75 pd=80.8 ps=80.8

* PMOS SOURCES AND CASCODES
XM3 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=205.2 l=2 nf=19 ad=59.508 as=59.508 pd=210.71 ps=210.71   $ 190 uA at gm/ID 8 for noise, L 2 for gain; 19 fingers of 10 uA carry the pair half and the sink exactly
XM4 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=205.2 l=2 nf=19 ad=59.508 as=59.508 pd=210.71 ps=210.71
XM5 OUTN VBPC FOLDN FOLDN sky130_fd_pr__pfet_01v8 w=95.4 l=0.35 nf=9 ad=27.666 as=27.666 pd=98.01 ps=98.01   $ gm/ID 14, short for the folding pole; body on source in its own n-well keeps VBPC >= 0.15 V at ss -20 C
XM6 OUTP VBPC FOLDP FOLDP sky130_fd_pr__pfet_01v8 w=95.4 l=0.35 nf=9 ad=27.666 as=27.666 pd=98.01 ps=98.01

* NMOS CASCODES
XM7 OUTP VBNC SINKP VSS sky130_fd_pr__nfet_01v8 w=48.96 l=0.5 nf=6 ad=14.198 as=14.198 pd=50.7 ps=50.7   $ gm/ID 17, 15 uA a finger: 73 mV of margin at 0.55 V, ss, 85 C
XM8 OUTN VBNC SINKN VSS sky130_fd_pr__nfet_01v8 w=48.96 l=0.5 nf=6 ad=14.198 as=14.198 pd=50.7 ps=50.7

* NMOS SINKS
* The whole sink is on CMC. The CM error of the switched-capacitor CMFB is the sink current
* error over the gm on CMC, so no part of the sink is left on a fixed bias.
XM9 SINKP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=4 nf=2 ad=7.308 as=7.308 pd=25.78 ps=25.78   $ 90 uA in two halves, gm/ID 8 for noise, L 4 for gain and flicker; 2 fingers of 22.5 uA each
XM10 SINKP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=4 nf=2 ad=7.308 as=7.308 pd=25.78 ps=25.78
XM11 SINKN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=4 nf=2 ad=7.308 as=7.308 pd=25.78 ps=25.78
XM12 SINKN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=4 nf=2 ad=7.308 as=7.308 pd=25.78 ps=25.78

.ends gazelle_ota
