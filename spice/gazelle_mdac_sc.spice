.subckt gazelle_mdac_sc INP INN XP XN OUTP OUTN VREFP VREFN VCM MVX SEL_UP SEL_MID SEL_DN P1S P1SB P2S P2SB P2E P2EB VDD VSS

* SAMPLING AND FEEDBACK CAPACITORS
* Cs = Cf sets the gain of two. With the bottom plates, the comparators and the switches the
* network is just under the S/H's 0.5 pF load per side.
XCSP XP BSP sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5      $ 0.22 pF, top plate on the OTA input
XCFP XP BFP sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XCSN XN BSN sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XCFN XN BFN sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* INPUT SWITCHES
X1 INP BSP P2S P2SB INP VDD VSS gazelle_bootswitch width=5 boost=6     $ about 150 ohm, 35 ps on 0.22 pF
X2 INP BFP P2S P2SB INP VDD VSS gazelle_bootswitch width=5 boost=6
X3 INN BSN P2S P2SB INN VDD VSS gazelle_bootswitch width=5 boost=6
X4 INN BFN P2S P2SB INN VDD VSS gazelle_bootswitch width=5 boost=6

* TOP-PLATE SWITCHES
* They open first, on P2E, so the sampled charge does not depend on the input switches' charge.
X5 MVX XP P2E P2EB VCM VDD VSS gazelle_bootswitch width=2 boost=6      $ resets the top plates within the sample phase; small, for little injection
X6 MVX XN P2E P2EB VCM VDD VSS gazelle_bootswitch width=2 boost=6

* OUTPUT RESET
X7 OUTP OUTN P2S P2SB OUTP VDD VSS gazelle_bootswitch width=6 boost=9   $ as the S/H's output reset

* FLIP SWITCHES
X8 OUTP BFP P1S P1SB OUTP VDD VSS gazelle_bootswitch width=5 boost=6   $ in the feedback path, Ron Cf about 30 ps
X9 OUTN BFN P1S P1SB OUTN VDD VSS gazelle_bootswitch width=5 boost=6

* DAC SWITCHES
* D = +1 puts the P side on VREFP and the N side on VREFN. Each switch is boosted from its own
* reference, so its Vgs stays near 0.88 VDD whichever reference it passes.
X10 VREFP BSP SEL_UP SEL_UPB VREFP VDD VSS gazelle_bootswitch width=4 boost=6   $ under 300 ohm at ss, the Cs plate within 0.1 mV in 2 ns
X11 VCM BSP SEL_MID SEL_MIDB VCM VDD VSS gazelle_bootswitch width=4 boost=6
X12 VREFN BSP SEL_DN SEL_DNB VREFN VDD VSS gazelle_bootswitch width=4 boost=6
X13 VREFN BSN SEL_UP SEL_UPB VREFN VDD VSS gazelle_bootswitch width=4 boost=6
X14 VCM BSN SEL_MID SEL_MIDB VCM VDD VSS gazelle_bootswitch width=4 boost=6
X15 VREFP BSN SEL_DN SEL_DNB VREFP VDD VSS gazelle_bootswitch width=4 boost=6

* SELECT INVERTERS
XM1 SEL_UPB SEL_UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ two switches' discharge gates
XM2 SEL_UPB SEL_UP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 SEL_MIDB SEL_MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM4 SEL_MIDB SEL_MID VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 SEL_DNB SEL_DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM6 SEL_DNB SEL_DN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
* The MIM bottom plate over substrate is about 5 % of the capacitor.
C1 BSP VSS 11f
C2 BFP VSS 11f
C3 BSN VSS 11f
C4 BFN VSS 11f
C5 XP VSS 5f
C6 XN VSS 5f
C7 SEL_UPB VSS 2f
C8 SEL_MIDB VSS 2f
C9 SEL_DNB VSS 2f
.ends gazelle_mdac_sc
