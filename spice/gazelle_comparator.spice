.subckt gazelle_comparator INP INN VREFP VREFN VCM VR P2E P2EB OUT OUTB DONE VDD VSS

* PHASES
* Each gate waits for the other's output, so the lift starts only once the sampling switches are
* told to open, and the sampling switches close only once the lift is off.
XMSN1 sample_bar P2E sample_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26            ; series pair, sample off edge
XMSN2 sample_stack compare_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26           ; series pair
XMSP1 sample_bar P2E VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                      ; sample off edge, four switch PHB inputs
XMSP2 sample_bar compare_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            ; edge not timed
XMCN1 compare_bar P2EB compare_stack VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58            ; series pair, pulls 11 um of lift gates down
XMCN2 compare_stack sample_bar VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58             ; series pair, compare on edge
XMCP1 compare_bar P2EB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    ; lifts off well before the sample switches close
XMCP2 compare_bar sample_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            ; edge not timed
XMSI1 sample sample_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42                 ; four switch PH inputs
XMSI2 sample sample_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    ; four switch PH inputs

* LATCH CLOCK
* The latch fires one gate after the lift starts, while the bottom plates are still rising, to
* meet the decision time at ss, -20 C.
XMCLOCKN clock compare_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; reset edge not timed
XMCLOCKP clock compare_bar VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          ; drives the tail and four precharge gates

* TOP PLATE RESET TO VR
* Their boost charge is drawn from VR, so no junction of theirs is forward-biased at any VR.
XRESETP VR top_p P2E P2EB VR reset_p_top reset_p_gate reset_p_bottom reset_p_enable reset_p_mid VDD VSS gazelle_bootcell width=0.42 boost=3
XRESETN VR top_n P2E P2EB VR reset_n_top reset_n_gate reset_n_bottom reset_n_enable reset_n_mid VDD VSS gazelle_bootcell width=0.42 boost=3

* BOTTOM PLATE SAMPLING
XSAMPLEP INP bottom_p sample sample_bar INP sample_p_top sample_p_gate sample_p_bottom sample_p_enable sample_p_mid VDD VSS gazelle_bootcell width=0.42 boost=3
XSAMPLEN INN bottom_n sample sample_bar INN sample_n_top sample_n_gate sample_n_bottom sample_n_enable sample_n_mid VDD VSS gazelle_bootcell width=0.42 boost=3
* The threshold plates sample the references crossed, so the P side's plate rises by VDD - VREFN
* and the N side's by VDD - VREFP, exactly VREFP - VREFN apart.
XSHIFTP VREFN shift_p sample sample_bar VREFN shift_p_top shift_p_gate shift_p_bottom shift_p_enable shift_p_mid VDD VSS gazelle_bootcell width=0.42 boost=3
XSHIFTN VREFP shift_n sample sample_bar VREFP shift_n_top shift_n_gate shift_n_bottom shift_n_enable shift_n_mid VDD VSS gazelle_bootcell width=0.42 boost=3

* COMPARE POSITIONS
* Every bottom plate goes to VDD, so the settled step is exactly -(INP - INN) on the input side and
* VREFP - VREFN on the threshold side, whatever VDD is. The top plates' common mode rises by about
* 0.65 (VDD - VCM), which gives the pair its overdrive at ss, -20 C.
* The latch fires before the plates settle, so the threshold also depends on how fast the threshold
* plates rise against the input plates. At 0.35 of the lift width (the capacitors are 0.25) the
* threshold is within 3 mV of Vref/4 at the four corners. At 0.25 it sat 26 to 29 mV low.
XMLIFTP bottom_p compare_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58            ; four units, most of the step before the latch fires
XMLIFTN bottom_n compare_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58            ; as XMLIFTP
XMRAISEP shift_p compare_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38          ; one unit, width trims the threshold (see above)
XMRAISEN shift_n compare_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38          ; as XMRAISEP

* SAMPLING CAPACITORS
* One 1 um unit each: four for the input side and one for the threshold, so the threshold is
* Vref/4 at any MIM corner. The bottom plates (second terminal) face the switches.
XCMP1 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; input, 10.6 fF of four units
XCMP2 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCMP3 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCMP4 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCTP top_p shift_p sky130_fd_pr__cap_mim_m3_1 w=1 l=1     ; threshold, a quarter of the input side
XCMN1 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCMN2 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCMN3 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCMN4 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCTN top_n shift_n sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* LATCH
* A lower top plate means a higher input, so the pair's gates cross: top_n drives the side of OUT.
XMTAIL tail clock VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                      ; 1.5 to 3 um moved the ss, -20 C delay by about 40 ps
XMINP drain_p top_p tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58                 ; pair, area for mismatch
XMINN drain_n top_n tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58                 ; pair
XMNP latch_p latch_n drain_p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; cross-coupled, regenerates near 0.8 V at ss, -20 C
XMNN latch_n latch_p drain_n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; cross-coupled
XMPP latch_p latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; cross-coupled
XMPN latch_n latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; cross-coupled
XMRP latch_p clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42                ; precharge, 20 ns to do it in
XMRN latch_n clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42                ; precharge
XMRDP drain_p clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42               ; precharge
XMRDN drain_n clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42               ; precharge

* OUTPUTS
* Both latch sides dip towards 0.8 V before they part, and at ff the losing output rises to about
* 0.5 V for a moment. DONE has a low threshold, so it needs one side well below that and rises
* after OUT or OUTB.
XMOP OUT latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42                   ; a few fF of logic input
XMOPP OUT latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                     ; a few fF of logic input
XMON OUTB latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42                  ; as OUT
XMONP OUTB latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    ; as OUT
XMDN1 DONE latch_p done_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; strong series pair, low threshold
XMDN2 done_stack latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              ; strong series pair, low threshold
XMDP1 DONE latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78                 ; low threshold
XMDP2 DONE latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78                 ; low threshold

* WIRE LOADS
* Each switch carries the estimates of the wrapped switch cell on its inner nodes.
CRESETPTOP reset_p_top VSS 3f
CRESETPGATE reset_p_gate VSS 3f
CRESETPBOTTOM reset_p_bottom VSS 0.9f     ; MIM bottom plate to substrate, 5 %
CRESETPENABLE reset_p_enable VSS 1f
CRESETPMID reset_p_mid VSS 1f
CRESETPWELL reset_p_bottom VDD 6.6f       ; isolated p-well to its deep n-well, 3 um by 3.4 um
CRESETNTOP reset_n_top VSS 3f
CRESETNGATE reset_n_gate VSS 3f
CRESETNBOTTOM reset_n_bottom VSS 0.9f
CRESETNENABLE reset_n_enable VSS 1f
CRESETNMID reset_n_mid VSS 1f
CRESETNWELL reset_n_bottom VDD 6.6f
CSAMPLEPTOP sample_p_top VSS 3f
CSAMPLEPGATE sample_p_gate VSS 3f
CSAMPLEPBOTTOM sample_p_bottom VSS 0.9f
CSAMPLEPENABLE sample_p_enable VSS 1f
CSAMPLEPMID sample_p_mid VSS 1f
CSAMPLEPWELL sample_p_bottom VDD 6.6f
CSAMPLENTOP sample_n_top VSS 3f
CSAMPLENGATE sample_n_gate VSS 3f
CSAMPLENBOTTOM sample_n_bottom VSS 0.9f
CSAMPLENENABLE sample_n_enable VSS 1f
CSAMPLENMID sample_n_mid VSS 1f
CSAMPLENWELL sample_n_bottom VDD 6.6f
CSHIFTPTOP shift_p_top VSS 3f
CSHIFTPGATE shift_p_gate VSS 3f
CSHIFTPBOTTOM shift_p_bottom VSS 0.9f
CSHIFTPENABLE shift_p_enable VSS 1f
CSHIFTPMID shift_p_mid VSS 1f
CSHIFTPWELL shift_p_bottom VDD 6.6f
CSHIFTNTOP shift_n_top VSS 3f
CSHIFTNGATE shift_n_gate VSS 3f
CSHIFTNBOTTOM shift_n_bottom VSS 0.9f
CSHIFTNENABLE shift_n_enable VSS 1f
CSHIFTNMID shift_n_mid VSS 1f
CSHIFTNWELL shift_n_bottom VDD 6.6f

* Sampling capacitor bottom plates to substrate, 5 %, and route
CBOTTOMP bottom_p VSS 1.5f
CBOTTOMN bottom_n VSS 1.5f
CSHIFTP shift_p VSS 0.5f
CSHIFTN shift_n VSS 0.5f
CTOPP top_p VSS 1f
CTOPN top_n VSS 1f
CSAMPLE sample VSS 2f
CSAMPLEBAR sample_bar VSS 2f
CCOMPAREBAR compare_bar VSS 2f
CCLOCK clock VSS 2f
CLATCHP latch_p VSS 1f
CLATCHN latch_n VSS 1f

.ends gazelle_comparator
