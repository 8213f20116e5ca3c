gazelle-track ota: open-loop gain of the core with its bias, in hold, at 10 Hz
.include spice/gazelle_cmfb.spice
.include spice/gazelle_core.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 100

* CLOCK
* CLK is held low, so the clock generator holds the core in its hold phase.
Vclk clk 0 0

* DEVICE UNDER TEST
XCLOCK clk p1 p1b p1e p1eb p2 p2b vdd 0 gazelle_clockgen
XBIAS iref vbnc vbp vbpc vtail vx vcmb vdd 0 gazelle_bias
Vinp inp vx DC 0 AC 0.5
Vinn inn vx DC 0 AC 0.5 180
XCORE inp inn outp outn cmc vbp vbpc vbnc vtail vcm vcmb p1 p1b p2 p2b vdd 0 gazelle_core
Cloadp outp 0 1p
Cloadn outn 0 1p

* COMMON-MODE SERVO
* CMC has no DC path in hold, so a servo on the output common mode holds it through 1 Mohm.
* Switch leakage and gmin outweigh a 1 Tohm holding resistor on this node. The servo
* reaches CMC only, which a differential signal leaves alone, so the gain is unaffected.
Rhold cmc hold 1meg noisy=0
Bhold hold 0 V = v(vcmb) + 2*((v(outp) + v(outn))/2 - v(vcm))

.control
set num_threads=1
op
let cm_op = (v(outp) + v(outn))/2
echo "op_cm_v = $&cm_op"
ac lin 1 10 10
let gain_db = db(v(outp) - v(outn))
if abs(op1.cm_op - 0.8) lt 0.05
  echo "gain_db = $&gain_db"
else
  echo "ota: operating point more than 50 mV off in common mode, no figure"
end
.endc
.end
