.subckt gazelle_mdac_ota INP INN OUTP OUTN CMC VBP VBPC VBNC VTAIL VDD VSS

* TAIL AND INPUT PAIR
XM0 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=42.84 l=1 nf=9 ad=12.424 as=12.424 pd=45.45 ps=45.45   $ nine 20 uA fingers of the shared VTAIL replica, 180 uA for 75 MHz at ss, 85 C into the 0.83 pF the loop bench sees
XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=21 l=0.5 nf=14 ad=6.09 as=6.09 pd=25.06 ps=25.06   $ L 0.5 and 63 fF of Cin keep beta at 0.42; 6.4 uA a finger, the MVX replica's 5 uA finger sits 10 mV off
XM2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=21 l=0.5 nf=14 ad=6.09 as=6.09 pd=25.06 ps=25.06

* PMOS SOURCES AND CASCODES
* The source finger is the bias generator's 5 uA branch device on the shared VBP, so 4 um of length for
* gain comes without a replica of its own.
XM3 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=291.6 l=3.78 nf=27 ad=84.564 as=84.564 pd=299.53 ps=299.53   $ 135 uA, the pair half and the sink in 5 uA fingers
XM4 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=291.6 l=3.78 nf=27 ad=84.564 as=84.564 pd=299.53 ps=299.53
XM5 OUTN VBPC FOLDN FOLDN sky130_fd_pr__pfet_01v8 w=135 l=0.5 nf=10 ad=39.15 as=39.15 pd=137.9 ps=137.9   $ gm/ID 16 at 45 uA; L 0.5 for gain, body on source keeps VBPC >= 0.15 V at ss, -20 C
XM6 OUTP VBPC FOLDP FOLDP sky130_fd_pr__pfet_01v8 w=135 l=0.5 nf=10 ad=39.15 as=39.15 pd=137.9 ps=137.9

* NMOS CASCODES
XM7 OUTP VBNC SINKP VSS sky130_fd_pr__nfet_01v8 w=43.6 l=1 nf=4 ad=12.644 as=12.644 pd=44.76 ps=44.76   $ gm/ID 17 at 45 uA, L 1 for gain
XM8 OUTN VBNC SINKN VSS sky130_fd_pr__nfet_01v8 w=43.6 l=1 nf=4 ad=12.644 as=12.644 pd=44.76 ps=44.76

* NMOS SINKS
* Whole fingers at the sample-and-hold's sink density. That density alone left the balancing CMC 25 mV
* from the sample-and-hold's VCMB in operation, so the stage's CMFB takes MVCMB from its own servo.
XM9 SINKP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=4 nf=2 ad=7.308 as=7.308 pd=25.78 ps=25.78   $ 45 uA in two 22.5 uA fingers, gm/ID 8
XM10 SINKN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=4 nf=2 ad=7.308 as=7.308 pd=25.78 ps=25.78

.ends gazelle_mdac_ota
