.subckt gazelle_bootswitch IN OUT PH PHB BODY REF VDD VSS width=30 boost=20
.param drive={max(0.42, width/4)}
.param pull={max(0.42, width/6)}
.param enable={max(1, width/12)}
.param shut={max(0.42, width/30)}

* MAIN SWITCH
XMSWITCH OUT GATE IN BODY sky130_fd_pr__nfet_01v8 w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)} ; minimum length for Ron

* BOOST CAPACITOR
* A boost capacitor of about seven times the gate load keeps Vgs near 0.88 VDD. Smaller ratios lose Vgs to charge sharing.
XCBOOST TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w={boost} l={boost}

* OFF PHASE RECHARGE
XMCHARGE TOP GATE VDD TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; refills TOP well inside the 27 ns off phase
XMBOTTOM BOTTOM PHB VSS VSS sky130_fd_pr__nfet_01v8 w={drive} l=0.15 ad={0.29*drive} as={0.29*drive} pd={2*(drive+0.29)} ps={2*(drive+0.29)}

* ON PHASE BOOST
XMTOGATE GATE ENABLE TOP TOP sky130_fd_pr__pfet_01v8 w={pull} l=0.15 ad={0.29*pull} as={0.29*pull} pd={2*(pull+0.29)} ps={2*(pull+0.29)}
* The boost charge is drawn from REF, not IN, so a switch on a floating node (a top plate
* or CMC) takes no charge from it. REF is IN wherever IN is driven.
XMFOLLOW BOTTOM GATE REF VSS sky130_fd_pr__nfet_01v8 w={drive} l=0.15 ad={0.29*drive} as={0.29*drive} pd={2*(drive+0.29)} ps={2*(drive+0.29)}
XMENABLE ENABLE PH BOTTOM VSS sky130_fd_pr__nfet_01v8 w={enable} l=0.15 ad={0.29*enable} as={0.29*enable} pd={2*(enable+0.29)} ps={2*(enable+0.29)} ; overrides XMSHUT at the on edge
* ENABLE is released to TOP rather than to VDD, because the bottom plate dips below VSS at the on edge and a VDD pull-up would then see VDD plus the dip.
XMSHUT ENABLE GATE TOP TOP sky130_fd_pr__pfet_01v8 w={shut} l=0.15 ad={0.29*shut} as={0.29*shut} pd={2*(shut+0.29)} ps={2*(shut+0.29)}

* GATE DISCHARGE
XMCLAMP GATE VDD MID VSS sky130_fd_pr__nfet_01v8 w={pull} l=0.15 ad={0.29*pull} as={0.29*pull} pd={2*(pull+0.29)} ps={2*(pull+0.29)} ; keeps Vds of XMDISCHARGE under VDD
XMDISCHARGE MID PHB VSS VSS sky130_fd_pr__nfet_01v8 w={pull} l=0.15 ad={0.29*pull} as={0.29*pull} pd={2*(pull+0.29)} ps={2*(pull+0.29)}

* WIRE LOADS
CTOP TOP VSS 3f
CGATE GATE VSS 3f
CBOTTOM BOTTOM VSS {0.05*2e-15*boost*boost} ; MIM bottom plate to substrate, 5 %
CENABLE ENABLE VSS 1f
CMID MID VSS 1f
* Isolated p-well to deep n-well, about 3 um by (width + 3) um. It is shorted when BODY is VSS and loads IN when BODY is IN.
CWELL BODY VSS {(0.29*3*(width+3)+0.28*2*(width+6))*1e-15}
.ends
