.subckt stage_fixture INP INN DP DN LP LN SEL_UP SEL_MID SEL_DN SHCMC CLK VCM VREFP VREFN IREF VDD VSS
* The wiring of gazelle_mdac without its comparators and logic, with the OTA outputs (DP, DN) apart
* from the network's output side (LP, LN), so a testbench can break both loops at one point. SHCMC
* is the bias generator's CMC input, which the sample-and-hold's CMC drives in gazelle_front.
XCLOCK CLK P1 P1B P1E P1EB P2 P2B P1S P1SB P2S P2SB P2E P2EB VDD VSS gazelle_clockgen
XBIAS IREF VBNC VBP VBPC VTAIL VX VCMB SHCMC MVBPC MVBNC MVX VDD VSS gazelle_bias
XSC INP INN XP XN LP LN VREFP VREFN VCM MVX SEL_UP SEL_MID SEL_DN P1S P1SB P2S P2SB P2E P2EB VDD VSS gazelle_mdac_sc
XOTA XN XP DP DN CMC VBP MVBPC MVBNC VTAIL VDD VSS gazelle_mdac_ota
XCMFB LP LN CMC VCM MVCMB P2S P2SB P1S P1SB VDD VSS gazelle_cmfb sense=12 refresh=12
XSERVO CMC MVCMB VTAIL VCM P1S P1SB VDD VSS gazelle_mdac_servo
.ends stage_fixture
