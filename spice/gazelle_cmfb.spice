.subckt gazelle_cmfb OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B VDD VSS

* SENSE CAPACITORS
XC1 CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7           $ 100 fF against about 1 pF of sink gate on CMC
XC2 CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* REFRESH CAPACITORS
* They sit across the outputs in track and are recharged to VCM - VCMB in hold, so hold sees only the sense capacitors.
XC3 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5          $ 50 fF, a refresh of 1/3 of the sense charge per cycle
XC4 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* TRACK SWITCHES
* Every switch is boosted from VCM, so none takes charge from CMC or VCMB.
X1 OUTP BOTP P1 P1B VSS VCM VDD VSS gazelle_bootswitch width=1.5 boost=5
X2 CMC TOPP P1 P1B VSS VCM VDD VSS gazelle_bootswitch width=1.5 boost=5
X3 OUTN BOTN P1 P1B VSS VCM VDD VSS gazelle_bootswitch width=1.5 boost=5
X4 CMC TOPN P1 P1B VSS VCM VDD VSS gazelle_bootswitch width=1.5 boost=5

* HOLD SWITCHES
X5 VCM BOTP P2 P2B VSS VCM VDD VSS gazelle_bootswitch width=1.5 boost=5
X6 VCMB TOPP P2 P2B VSS VCM VDD VSS gazelle_bootswitch width=1.5 boost=5
X7 VCM BOTN P2 P2B VSS VCM VDD VSS gazelle_bootswitch width=1.5 boost=5
X8 VCMB TOPN P2 P2B VSS VCM VDD VSS gazelle_bootswitch width=1.5 boost=5

* WIRE LOADS
C1 OUTP VSS 5f
C2 OUTN VSS 5f
C3 BOTP VSS 3f
C4 BOTN VSS 3f
C5 CMC VSS 10f
.ends gazelle_cmfb
