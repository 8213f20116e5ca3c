.subckt hold_fixture INP INN DP DN LP LN CLK VCM IREF VDD VSS
* The wiring of gazelle_sh with the core's OTA outputs (DP, DN) apart from its CMFB side, the
* flip switches and the loads (LP, LN), so a testbench can break both loops at one point.
XCLOCK CLK P1 P1B P1E P1EB P2 P2B P1S P1SB P2S P2SB P2E P2EB VDD VSS gazelle_clockgen
XINP INP BP P1 P1B INP VDD VSS gazelle_bootswitch width=30 boost=20
XINN INN BN P1 P1B INN VDD VSS gazelle_bootswitch width=30 boost=20
XSAMPLER BP BN XP XN LP LN VX VCM P1 P1B P1E P1EB P2 P2B VDD VSS gazelle_sampler
XCORE XN XP DP DN LP LN CMC VBP VBPC VBNC VTAIL VCM VCMB P1 P1B P2 P2B VDD VSS gazelle_core
XBIAS IREF VBNC VBP VBPC VTAIL VX VCMB CMC MVBPC MVBNC MVX VDD VSS gazelle_bias
.ends hold_fixture
