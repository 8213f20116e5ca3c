.subckt gazelle_sampler BP BN XP XN OUTP OUTN VX VCM P1 P1B P1E P1EB P2 P2B VDD VSS

* SAMPLING CAPACITORS
XC1 XP BP sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6        $ 2 pF, top plate on the OTA input to keep the bottom-plate parasitic off it
XC2 XN BN sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* TOP-PLATE SWITCHES
* Boosted from VCM, so their charge does not load the VX replica.
X1 VX XP P1E P1EB VSS VCM VDD VSS gazelle_bootswitch width=30 boost=20   $ 49 ohm at tt, with the input switch inside the 130 ohm track budget
X2 VX XN P1E P1EB VSS VCM VDD VSS gazelle_bootswitch width=30 boost=20

* FLIP SWITCHES
X3 OUTP BP P2 P2B VSS VCM VDD VSS gazelle_bootswitch width=20 boost=12   $ about 100 ohm in the hold loop, a pole far above its crossover
X4 OUTN BN P2 P2B VSS VCM VDD VSS gazelle_bootswitch width=20 boost=12

* OUTPUT RESET
X5 OUTP OUTN P1 P1B VSS OUTP VDD VSS gazelle_bootswitch width=6 boost=9   $ shorts the outputs well inside the track phase

* WIRE LOADS
* The MIM bottom plate (metal 3) over substrate is about 5 % of the capacitor, which the kit model leaves out.
C1 BP VSS 100f
C2 BN VSS 100f
C3 XP VSS 10f
C4 XN VSS 10f
.ends gazelle_sampler
