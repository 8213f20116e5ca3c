.subckt gazelle_bootcell IN OUT PH PHB REF TOP GATE BOTTOM ENABLE MID VDD VSS width=30 boost=20
+ drive={max(0.42,width/4)} pull={max(0.42,width/6)} pass={max(0.42,width/12)} enable={max(0.42,width/30)} shut={max(0.42,width/30)}
* The derived widths sit on the subcircuit line, not in .param lines. A schematic run of the whole
* circuit writes this cell twice, and ngspice skips a repeated definition cleanly only without inner
* .param lines.

* MAIN SWITCH
* The p-well lies in its own deep n-well and is tied to the boost capacitor's bottom plate, so it
* follows REF while the switch is on and sits on VSS while it is off. In hold no signal can then
* forward-bias a junction of the switch, and in track the body effect is gone wherever REF is IN.
XMSWITCH OUT GATE IN BOTTOM sky130_fd_pr__nfet_01v8 w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)} ; minimum length for Ron

* BOOST CAPACITOR
* A boost capacitor of about seven times the gate load keeps Vgs near 0.88 VDD. Smaller ratios lose Vgs to charge sharing.
XCBOOST TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w={boost} l={boost}

* OFF PHASE RECHARGE
XMCHARGE TOP GATE VDD TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; refills TOP well inside the 27 ns off phase
XMBOTTOM BOTTOM PHB VSS VSS sky130_fd_pr__nfet_01v8 w={drive} l=0.15 ad={0.29*drive} as={0.29*drive} pd={2*(drive+0.29)} ps={2*(drive+0.29)} ; empties the well within the off edge

* ON PHASE BOOST
* The gate is first raised from VDD through MID, so XMFOLLOW lifts the bottom plate before the
* capacitor gives up charge. With the bottom plate floating at that moment it dipped 0.3 V below VSS.
XMPRE VDD PH MID VSS sky130_fd_pr__nfet_01v8 w={pull} l=0.15 ad={0.29*pull} as={0.29*pull} pd={2*(pull+0.29)} ps={2*(pull+0.29)} ; gate past the XMFOLLOW threshold within the 0.5 ns clock edge at tt
XMTOGATE GATE ENABLE TOP TOP sky130_fd_pr__pfet_01v8 w={pass} l=0.15 ad={0.29*pass} as={0.29*pass} pd={2*(pass+0.29)} ps={2*(pass+0.29)} ; a third of the discharge, so the gate leaves TOP behind at the off edge
* The boost charge is drawn from REF, not IN, so a switch on a floating node (a top plate
* or CMC) or on VX takes no charge from it. REF is IN for the input, flip and reset switches
* and VCM elsewhere.
XMFOLLOW BOTTOM GATE REF VSS sky130_fd_pr__nfet_01v8 w={drive} l=0.15 ad={0.29*drive} as={0.29*drive} pd={2*(drive+0.29)} ps={2*(drive+0.29)} ; charges the bottom plate and the well from REF
XMENABLE ENABLE PH BOTTOM VSS sky130_fd_pr__nfet_01v8 w={enable} l=0.15 ad={0.29*enable} as={0.29*enable} pd={2*(enable+0.29)} ps={2*(enable+0.29)} ; small, since its gate couples each clock edge into ENABLE and the bottom plate
XMSHUT ENABLE GATE TOP TOP sky130_fd_pr__pfet_01v8 w={shut} l=0.15 ad={0.29*shut} as={0.29*shut} pd={2*(shut+0.29)} ps={2*(shut+0.29)} ; weaker than XMENABLE

* GATE DISCHARGE
XMCLAMP GATE VDD MID VSS sky130_fd_pr__nfet_01v8 w={drive} l=0.15 ad={0.29*drive} as={0.29*drive} pd={2*(drive+0.29)} ps={2*(drive+0.29)} ; keeps Vds of XMDISCHARGE under VDD
XMDISCHARGE MID PHB VSS VSS sky130_fd_pr__nfet_01v8 w={drive} l=0.15 ad={0.29*drive} as={0.29*drive} pd={2*(drive+0.29)} ps={2*(drive+0.29)}
.ends gazelle_bootcell
