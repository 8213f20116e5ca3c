.subckt gazelle_cmfb OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B VDD VSS sense=20 refresh=20

* SENSE CAPACITORS
* The sink gates put 3.4 pF on CMC. A change of the CMC that balances the OTA between track and hold
* moves the held output common mode by (2 Cc + 3.4 pF) / 2 Cc times as much, so Cc is kept large.
XC1 CMC OUTP sky130_fd_pr__cap_mim_m3_1 w={sense} l={sense}         $ 800 fF, also most of the load that limits the hold noise bandwidth
XC2 CMC OUTN sky130_fd_pr__cap_mim_m3_1 w={sense} l={sense}

* REFRESH CAPACITORS
* They sit across the outputs in track and are recharged to VCM - VCMB in hold, so hold sees only the sense capacitors.
XC3 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w={refresh} l={refresh}        $ 800 fF, a refresh of half the sense charge per cycle, so the common mode settles in a few cycles
XC4 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w={refresh} l={refresh}

* TRACK SWITCHES
* Every switch is boosted from VCM, so none takes charge from CMC or VCMB. The switches are of minimum
* width, because their channel charge over the refresh capacitor is a direct common-mode error
* (3 um switches left the output about 40 mV under VCM). A boost square of 6 um gives them 2.8 to 4.8 kohm
* at VCM over the corners, a refresh time constant of at most 1.9 ns.
X1 OUTP BOTP P1 P1B VCM X1_TOP X1_GATE X1_BOTTOM X1_ENABLE X1_MID VDD VSS gazelle_bootcell width=0.42 boost=6
X2 CMC TOPP P1 P1B VCM X2_TOP X2_GATE X2_BOTTOM X2_ENABLE X2_MID VDD VSS gazelle_bootcell width=0.42 boost=6
X3 OUTN BOTN P1 P1B VCM X3_TOP X3_GATE X3_BOTTOM X3_ENABLE X3_MID VDD VSS gazelle_bootcell width=0.42 boost=6
X4 CMC TOPN P1 P1B VCM X4_TOP X4_GATE X4_BOTTOM X4_ENABLE X4_MID VDD VSS gazelle_bootcell width=0.42 boost=6

* HOLD SWITCHES
X5 VCM BOTP P2 P2B VCM X5_TOP X5_GATE X5_BOTTOM X5_ENABLE X5_MID VDD VSS gazelle_bootcell width=0.42 boost=6
X6 VCMB TOPP P2 P2B VCM X6_TOP X6_GATE X6_BOTTOM X6_ENABLE X6_MID VDD VSS gazelle_bootcell width=0.42 boost=6
X7 VCM BOTN P2 P2B VCM X7_TOP X7_GATE X7_BOTTOM X7_ENABLE X7_MID VDD VSS gazelle_bootcell width=0.42 boost=6
X8 VCMB TOPN P2 P2B VCM X8_TOP X8_GATE X8_BOTTOM X8_ENABLE X8_MID VDD VSS gazelle_bootcell width=0.42 boost=6

.ends gazelle_cmfb
