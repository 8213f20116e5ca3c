.subckt gazelle_core INP INN OUTP OUTN CMC VBP VBPC VBNC VTAIL VCM VCMB P1 P1B P2 P2B VDD VSS
X1 INP INN OUTP OUTN CMC VBP VBPC VBNC VTAIL VDD VSS gazelle_ota
X2 OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B VDD VSS gazelle_cmfb
.ends gazelle_core
