.subckt gazelle_front INP INN RESP RESN D1 D0 ERR CLK RSTN VCM VREFP VREFN IREF VDD VDDM VSS

* SAMPLE-AND-HOLD
XINP INP BP P1 P1B INP VDD VSS gazelle_bootswitch width=30 boost=20
XINN INN BN P1 P1B INN VDD VSS gazelle_bootswitch width=30 boost=20
XSAMPLER BP BN XP XN OUTP OUTN VX VCM P1 P1B P1E P1EB P2 P2B VDD VSS gazelle_sampler
XCORE XN XP OUTP OUTN OUTP OUTN CMC VBP VBPC VBNC VTAIL VCM VCMB P1 P1B P2 P2B VDD VSS gazelle_core

* CLOCK AND BIAS
XCLOCK CLK P1 P1B P1E P1EB P2 P2B P1S P1SB P2S P2SB P2E P2EB VDD VSS gazelle_clockgen
XBIAS IREF VBNC VBP VBPC VTAIL VX VCMB CMC MVBPC MVBNC MVX VDD VSS gazelle_bias

* FIRST PIPELINE STAGE
* The stage has a supply pin of its own, so its current can be told from the S/H's.
XSTAGE OUTP OUTN RESP RESN D1 D0 ERR CLK RSTN VCM VREFP VREFN VBP VTAIL MVBPC MVBNC MVX P1S P1SB P2S P2SB P2E P2EB VDDM VSS gazelle_mdac
.ends gazelle_front
