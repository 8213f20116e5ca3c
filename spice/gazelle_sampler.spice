.subckt gazelle_sampler BP BN XP XN OUTP OUTN VX VCM P1 P1B P1E P1EB P2 P2B VDD VSS

* SAMPLING CAPACITORS
XC1 XP BP sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7        $ 3 pF: kT/C of 56 uV leaves the OTA's thermal noise room at a smaller load; top plate on the OTA input
XC2 XN BN sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* TOP-PLATE SWITCHES
* Boosted from VCM, so their charge does not load the VX replica.
X1 VX XP P1E P1EB VCM VDD VSS gazelle_bootswitch width=30 boost=28   $ 36 ohm at tt, 61 ohm at ss, 85 C; with the input switch 99 ohm there, under the 110 ohm target
X2 VX XN P1E P1EB VCM VDD VSS gazelle_bootswitch width=30 boost=28

* FLIP SWITCHES
X3 OUTP BP P2 P2B OUTP VDD VSS gazelle_bootswitch width=10 boost=9   $ 89 ohm at tt in the hold loop; boosted from its output, as a well on VCM would forward-bias at 0.55 V
X4 OUTN BN P2 P2B OUTN VDD VSS gazelle_bootswitch width=10 boost=9

* OUTPUT RESET
X5 OUTP OUTN P1 P1B OUTP VDD VSS gazelle_bootswitch width=6 boost=9   $ shorts the outputs well inside the track phase

* BOTTOM-PLATE KICK CANCELLATION
* When the input switches open, their falling gates and p-wells pull the floating bottom plates down
* by about 0.17 V. At the hold edge that charge reaches the outputs as a common-mode dip of 50 to 60 mV,
* which the CMFB servo averages into the held common mode. A local inverter on P1 lifts each bottom
* plate through a small capacitor at the same edge. The top plates are already open, so the sampled
* charge is untouched.
XMKICKP KICK P1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ rises within the P1 to P2 gap
XMKICKN KICK P1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3 BP KICK sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9        $ 100 fF, see the design notes
XC4 BN KICK sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* WIRE LOADS
* The MIM bottom plate (metal 3) over substrate is about 5 % of the capacitor, which the kit model leaves out.
C1 BP VSS 150f
C2 BN VSS 150f
C3 XP VSS 10f
C4 XN VSS 10f
C5 KICK VSS 15f
.ends gazelle_sampler
