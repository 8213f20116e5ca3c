.subckt gazelle_mdac_servo CMC MVCMB VTAIL VCM P1S P1SB VDD VSS

* SINK GATE SERVO
* The stage's CMFB copies MVCMB - VCM onto its sense capacitors, so MVCMB must be the CMC that balances
* the stage's own OTA. The S/H's VCMB left the stage's output common mode 22 mV high at tt, because
* that servo follows the S/H's CMC, whose mean in operation is not the stage's.
* The pair sits in its own p-well on SERVOT, inside a deep n-well, as the S/H's servo does.
* It compares MVCMB with CMC as sampled in the amplify phase. The sense capacitors keep the output's
* distance from CMC through both phases, so this puts the amplify phase on VCM. Following the mean
* of CMC over the cycle left it half of CMC's step between phases high, 7 mV at tt.
XM1 SERVOT VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38         $ about 10 uA from the tail replica's gate, as fast as the S/H's servo
XM2 SERVOA SENSE SERVOT SERVOT sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=11.6 as=11.6 pd=42.32 ps=42.32 $ as the S/H's servo pair, 160 um2 for the offset
XM3 MVCMB MVCMB SERVOT SERVOT sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=11.6 as=11.6 pd=42.32 ps=42.32
XM4 SERVOA SERVOA VDD VDD sky130_fd_pr__pfet_01v8 w=43.2 l=2 nf=8 ad=12.528 as=12.528 pd=45.52 ps=45.52
XM5 MVCMB SERVOA VDD VDD sky130_fd_pr__pfet_01v8 w=43.2 l=2 nf=8 ad=12.528 as=12.528 pd=45.52 ps=45.52

* AMPLIFY-PHASE SAMPLE
X1 CMC SENSE P1S P1SB VCM X1_TOP X1_GATE X1_BOTTOM X1_ENABLE X1_MID VDD VSS gazelle_bootcell width=0.42 boost=6   $ as the CMFB switches
XC2 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4       $ 1 pF, the switch's channel charge moves it by about 0.4 mV

* CMFB REFERENCE
XC1 MVCMB VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4       $ 1 pF against the refresh switches' kicks

* WIRE LOADS
C1 MVCMB VSS 10f
C3 SENSE VSS 5f
C4 X1_TOP VSS 3f
C5 X1_GATE VSS 3f
C6 X1_BOTTOM VSS 4f
C7 X1_ENABLE VSS 1f
C8 X1_MID VSS 1f
* Isolated p-well of the pair to its deep n-well on VDD
C2 SERVOT VDD 235f
.ends gazelle_mdac_servo
