.subckt next_stage OUTP OUTN SRCP SRCN VCM CONNECT PRECHARGE
* Next pipeline stage: 0.5 pF per side, on our outputs only in hold. In track it is
* precharged to the full-scale value opposite to the present input, the worst load step.
S1 OUTP LOADP CONNECT 0 next_switch
S2 OUTN LOADN CONNECT 0 next_switch
S3 LOADP PREP PRECHARGE 0 next_switch
S4 LOADN PREN PRECHARGE 0 next_switch
B1 PREP 0 V = v(VCM) - 0.25*sgn(v(SRCP) - v(SRCN))
B2 PREN 0 V = v(VCM) + 0.25*sgn(v(SRCP) - v(SRCN))
C1 LOADP 0 0.5p
C2 LOADN 0 0.5p
.model next_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12
.ends next_stage
