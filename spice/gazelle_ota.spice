.subckt gazelle_ota INP INN OUTP OUTN CMC VBP VBPC VBNC VTAIL VDD VSS

* TAIL AND INPUT PAIR
XM0 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=38.08 l=1 nf=32 ad=11.043 as=11.043 pd=47.36 ps=47.36   $ 160 uA in 32 replica fingers, gm/ID 10
XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=52.5 l=1 nf=14 ad=15.225 as=15.225 pd=56.56 ps=56.56   $ gm/ID 15.6, W*L 53 um2: flicker against Cin <= 0.3 pF
XM2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=52.5 l=1 nf=14 ad=15.225 as=15.225 pd=56.56 ps=56.56

* PMOS SOURCES AND CASCODES
XM3 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=183.6 l=2 nf=34 ad=53.244 as=53.244 pd=193.46 ps=193.46   $ 170 uA at gm/ID 8 for noise, L 2 for gain; 34 fingers carry the pair half and the sink exactly, so CMC sits at VCMB
XM4 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=183.6 l=2 nf=34 ad=53.244 as=53.244 pd=193.46 ps=193.46
XM5 OUTN VBPC FOLDN FOLDN sky130_fd_pr__pfet_01v8 w=95.4 l=0.35 nf=18 ad=27.666 as=27.666 pd=100.62 ps=100.62   $ gm/ID 14, short for the folding pole; body on source in its own n-well keeps VBPC >= 0.15 V at ss -20 C
XM6 OUTP VBPC FOLDP FOLDP sky130_fd_pr__pfet_01v8 w=95.4 l=0.35 nf=18 ad=27.666 as=27.666 pd=100.62 ps=100.62

* NMOS CASCODES
XM7 OUTP VBNC SINKP VSS sky130_fd_pr__nfet_01v8 w=24.48 l=0.5 nf=18 ad=7.099 as=7.099 pd=29.7 ps=29.7   $ gm/ID 14, low Vdsat for the output swing
XM8 OUTN VBNC SINKN VSS sky130_fd_pr__nfet_01v8 w=24.48 l=0.5 nf=18 ad=7.099 as=7.099 pd=29.7 ps=29.7

* NMOS SINKS
* The whole sink is on CMC. The CM error of the switched-capacitor CMFB is the sink current
* error over the gm on CMC, so no part of the sink is left on a fixed bias.
XM9 SINKP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=4 nf=9 ad=7.308 as=7.308 pd=27.81 ps=27.81   $ 90 uA in two halves, gm/ID 8 for noise, L 4 for gain and flicker; 9 replica fingers each
XM10 SINKP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=4 nf=9 ad=7.308 as=7.308 pd=27.81 ps=27.81
XM11 SINKN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=4 nf=9 ad=7.308 as=7.308 pd=27.81 ps=27.81
XM12 SINKN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=4 nf=9 ad=7.308 as=7.308 pd=27.81 ps=27.81

* OUTPUT LOAD
* With only the next stage and 800 fF of CMFB sense capacitance on the outputs the hold noise was
* 182.5 uV. Each output carries 250 fF more, which narrows the noise bandwidth, and the settle row
* is still met at tt (0.24 mV).
XC1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XC2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* WIRE LOADS
C1 TAIL VSS 10f
C2 FOLDN VSS 15f
C3 FOLDP VSS 15f
C4 OUTP VSS 25f
C5 OUTN VSS 25f
C6 SINKP VSS 5f
C7 SINKN VSS 5f
.ends gazelle_ota
