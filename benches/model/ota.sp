gazelle-track model: incremental OTA gain of the core with its bias, in hold, at 10 Hz, at five outputs over the held range
.include spice/gazelle_bootswitch.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 100

* CLOCK
* CLK is held low, so the clock generator holds the core in its hold phase.
Vclk clk 0 0

* Every op starts from zero, and with the clock generator in the deck dynamic gmin stepping failed
* on every op, so the clock lines start at their hold levels.
.nodeset v(p1)=0 v(p1b)={vdd} v(p1e)=0 v(p1eb)={vdd} v(p2)={vdd} v(p2b)=0

* DEVICE UNDER TEST
XCLOCK clk p1 p1b p1e p1eb p2 p2b p1s p1sb p2s p2sb p2e p2eb vdd 0 gazelle_clockgen
XBIAS iref vbnc vbp vbpc vtail vx vcmb cmc mvbpc mvbnc mvx vdd 0 gazelle_bias
Vinp inp vx DC 0 AC 0.5
Vinn inn vx DC 0 AC 0.5 180
XCORE inp inn outp outn outp outn cmc vbp vbpc vbnc vtail vcm vcmb p1 p1b p2 p2b vdd 0 gazelle_core
Cloadp outp 0 1p
Cloadn outn 0 1p

* COMMON-MODE SERVO
* CMC has no DC path in hold, so a servo on the output common mode holds it through 1 Mohm,
* which a differential signal leaves alone. It is referred to VCM, since VCMB follows CMC.
* It swings at most 0.8 V either side of VCM and keeps its gain of 100 near VCM. Unbounded, the
* same servo in the ota bench drove CMC to 30 V during gmin stepping on the schematic core at
* ss, -20 C.
Rhold cmc hold 1meg noisy=0
Bhold hold 0 V = v(vcm) + 0.8*tanh(100/0.8*((v(outp) + v(outn))/2 - v(vcm)))

.control
set num_threads=1

* RESULTS, KEPT IN THE CONSTANT PLOT ACROSS RUNS
setplot const
let targets = vector(5)*0
let targets[0] = -0.5
let targets[1] = -0.25
let targets[2] = 0
let targets[3] = 0.25
let targets[4] = 0.5
let outs = vector(5)*0
let gains = vector(5)*0
let input = 0
let out0 = 0
let slope = 0
let index = 0

* OUTPUT SET BY NEWTON STEPS ON THE INPUT
foreach point m500 m250 0 p250 p500
  let input = 0
  let target = targets[index]
  foreach step 1 2 3 4
    let half = input/2
    alter vinp dc = $&half
    let half = -input/2
    alter vinn dc = $&half
    op
    let out0 = v(outp) - v(outn)
    let half = (input + 20e-6)/2
    alter vinp dc = $&half
    let half = -(input + 20e-6)/2
    alter vinn dc = $&half
    op
    let slope = (v(outp) - v(outn) - out0)/20e-6
    let input = input + (target - out0)/slope
    destroy all
  end
  let half = input/2
  alter vinp dc = $&half
  let half = -input/2
  alter vinn dc = $&half
  op
  let outs[index] = v(outp) - v(outn)
  ac lin 1 10 10
  let gains[index] = db(v(outp) - v(outn))
  destroy all
  let index = index + 1
end

* FIGURES
let index = 0
foreach point m500 m250 0 p250 p500
  let value = outs[index]
  echo "out_$point = $&value"
  let value = gains[index]
  echo "gain_db_$point = $&value"
  let index = index + 1
end
rusage totalcputime
.endc
.end
