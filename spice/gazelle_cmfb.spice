.subckt gazelle_cmfb OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B VDD VSS

* SENSE CAPACITORS
* The sink gates put 3.4 pF on CMC. A change of the CMC that balances the OTA between track and hold
* moves the held output common mode by (2 Cc + 3.4 pF) / 2 Cc times as much, so Cc is kept large.
XC1 CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=20 l=20         $ 800 fF, also most of the load that limits the hold noise bandwidth
XC2 CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* REFRESH CAPACITORS
* They sit across the outputs in track and are recharged to VCM - VCMB in hold, so hold sees only the sense capacitors.
XC3 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1    $ 400 fF, a refresh of 1/3 of the sense charge per cycle
XC4 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* TRACK SWITCHES
* Every switch is boosted from VCM, so none takes charge from CMC or VCMB. The switches are of minimum
* width, because their channel charge over the refresh capacitor is a direct common-mode error
* (3 um switches left the output about 40 mV under VCM).
X1 OUTP BOTP P1 P1B VSS VCM VDD VSS gazelle_bootswitch width=0.42 boost=4
X2 CMC TOPP P1 P1B VSS VCM VDD VSS gazelle_bootswitch width=0.42 boost=4
X3 OUTN BOTN P1 P1B VSS VCM VDD VSS gazelle_bootswitch width=0.42 boost=4
X4 CMC TOPN P1 P1B VSS VCM VDD VSS gazelle_bootswitch width=0.42 boost=4

* HOLD SWITCHES
X5 VCM BOTP P2 P2B VSS VCM VDD VSS gazelle_bootswitch width=0.42 boost=4
X6 VCMB TOPP P2 P2B VSS VCM VDD VSS gazelle_bootswitch width=0.42 boost=4
X7 VCM BOTN P2 P2B VSS VCM VDD VSS gazelle_bootswitch width=0.42 boost=4
X8 VCMB TOPN P2 P2B VSS VCM VDD VSS gazelle_bootswitch width=0.42 boost=4

* WIRE LOADS
C1 OUTP VSS 5f
C2 OUTN VSS 5f
C3 BOTP VSS 5f
C4 BOTN VSS 5f
C5 CMC VSS 10f
.ends gazelle_cmfb
