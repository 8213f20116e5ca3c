.subckt gazelle_sh INP INN OUTP OUTN CLK VCM IREF VDD VSS
XCLOCK CLK P1 P1B P1E P1EB P2 P2B P1S P1SB P2S P2SB P2E P2EB VDD VSS gazelle_clockgen
XINP INP BP P1 P1B INP VDD VSS gazelle_bootswitch width=30 boost=20   $ 27 ohm at tt, within 0.5 ohm over the input range with the well on IN in track
XINN INN BN P1 P1B INN VDD VSS gazelle_bootswitch width=30 boost=20
XSAMPLER BP BN XP XN OUTP OUTN VX VCM P1 P1B P1E P1EB P2 P2B VDD VSS gazelle_sampler
* The top plate of the INP side feeds the OTA's inverting input, so hold closes the loop negatively.
XCORE XN XP OUTP OUTN OUTP OUTN CMC VBP VBPC VBNC VTAIL VCM VCMB P1 P1B P2 P2B VDD VSS gazelle_core
XBIAS IREF VBNC VBP VBPC VTAIL VX VCMB CMC MVBPC MVBNC MVX VDD VSS gazelle_bias
.ends gazelle_sh
