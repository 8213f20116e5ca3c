.subckt gazelle_mdac INP INN RESP RESN D1 D0 ERR CLK RSTN VCM VREFP VREFN VBP VTAIL MVBPC MVBNC MVX P1S P1SB P2S P2SB P2E P2EB VDD VSS

* SWITCHED-CAPACITOR NETWORK
XSC INP INN XP XN RESP RESN VREFP VREFN VCM MVX SEL_UP SEL_MID SEL_DN P1S P1SB P2S P2SB P2E P2EB VDD VSS gazelle_mdac_sc

* AMPLIFIER
* The top plate of the INP side feeds the OTA's inverting input, as in the S/H.
XOTA XN XP RESP RESN CMC VBP MVBPC MVBNC VTAIL VDD VSS gazelle_mdac_ota
* The CMFB refreshes while the stage samples and senses while it amplifies.
XCMFB RESP RESN CMC VCM MVCMB P2S P2SB P1S P1SB VDD VSS gazelle_cmfb sense=12 refresh=12   $ 0.29 pF sense capacitors in the 0.7 pF load
XSERVO CMC MVCMB VTAIL VCM P1S P1SB VDD VSS gazelle_mdac_servo

* SUB-ADC
* The LO comparator takes the references crossed, so its threshold is -Vref/4. Both reset their top
* plates to VCM, which stays inside the 0.6 to 0.9 V where the latch was sized. MVX reaches 1.17 V at
* ss, 85 C.
XHI INP INN VREFP VREFN VCM VCM P2E P2EB HI HIB DONE_HI VDD VSS gazelle_comparator
XLO INP INN VREFN VREFP VCM VCM P2E P2EB LO LOB DONE_LO VDD VSS gazelle_comparator

* DECODER AND OUTPUT REGISTER
XLOGIC HI LO DONE_HI DONE_LO P1S CLK RSTN SEL_UP SEL_MID SEL_DN D1 D0 ERR VDD VSS gazelle_mdac_logic
.ends gazelle_mdac
