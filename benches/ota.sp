gazelle-track ota: open-loop gain of the core with its bias, in hold, at 10 Hz, over the held output range
.include spice/gazelle_bias.spice
.include spice/gazelle_clockgen.spice
.include spice/gazelle_bootcell.spice
.include spice/gazelle_ota.spice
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

* Every op starts from zero. With the clock generator in the deck, dynamic gmin stepping failed at
* every corner, and at ss, -20 C 12 of the 30 analyses ended in a transient op, whose end state is
* not a DC solution. The clock lines therefore start at their hold levels.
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
* CMC has no DC path in hold, so a servo on the output common mode holds it through 1 Mohm.
* Switch leakage and gmin outweigh a 1 Tohm holding resistor on this node. The servo
* reaches CMC only, which a differential signal leaves alone, so the gain is unaffected.
* It is referred to VCM with a gain of 100, which leaves the output common mode within about
* 0.3 mV of VCM. Referred to VCMB, which the bias generator drives from CMC, .op did not finish
* at ss, -20 C.
* The servo swings at most 0.8 V either side of VCM and keeps its gain of 100 near VCM. Unbounded,
* it drove CMC to 30 V during gmin stepping on the schematic core at ss, -20 C. The bias servo,
* which follows CMC, then pulled VBNC down to 0.79 V, the outputs sat at 1.46 V, and the stepping
* stalled at 3.6e-7 S.
Rhold cmc hold 1meg noisy=0
Bhold hold 0 V = v(vcm) + 0.8*tanh(100/0.8*((v(outp) + v(outn))/2 - v(vcm)))

* MARGIN COPY
* A drawn core's devices are renumbered in its extraction, so the margins are read on a schematic
* copy of the OTA at the same bias and inputs, with its own servo. The copy's output is printed
* against the core's, since the drawn devices' gain differs a little and moves the copy's output
* by up to tens of millivolts at ±0.5 V.
XCOPY inp inn copyp copyn copycmc vbp vbpc vbnc vtail vdd 0 gazelle_ota
Rcopy copycmc copyhold 1meg noisy=0
Bcopy copyhold 0 V = v(vcmb) + 2*((v(copyp) + v(copyn))/2 - v(vcm))

.control
set num_threads=1

* RESULTS, KEPT IN THE CONSTANT PLOT ACROSS RUNS
setplot const
let targets = vector(3)*0
let targets[1] = 0.5
let targets[2] = -0.5
let outs = vector(3)*0
let commons = vector(3)*0
let copies = vector(3)*0
let gains = vector(3)*0
let margins = vector(3)*0
let input = 0
let out0 = 0
let slope = 0
let index = 0

* OUTPUT SET BY NEWTON STEPS ON THE INPUT
* Four steps bring the output within microvolts of its target, since the open-loop gain is
* only a few thousand.
foreach point mid high low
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
  let commons[index] = ((v(outp) + v(outn))/2 - v(vcm))*1e3
  let copies[index] = (v(copyp) - v(copyn)) - (v(outp) - v(outn))

  * CASCODE AND SOURCE MARGINS
  let margin = vector(8)
  let margin[0] = abs(@m.xcopy.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcopy.xm3.msky130_fd_pr__pfet_01v8[vdsat])
  let margin[1] = abs(@m.xcopy.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcopy.xm4.msky130_fd_pr__pfet_01v8[vdsat])
  let margin[2] = abs(@m.xcopy.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcopy.xm5.msky130_fd_pr__pfet_01v8[vdsat])
  let margin[3] = abs(@m.xcopy.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcopy.xm6.msky130_fd_pr__pfet_01v8[vdsat])
  let margin[4] = abs(@m.xcopy.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcopy.xm7.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[5] = abs(@m.xcopy.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcopy.xm8.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[6] = abs(@m.xcopy.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcopy.xm9.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[7] = abs(@m.xcopy.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcopy.xm11.msky130_fd_pr__nfet_01v8[vdsat])
  print margin
  let margins[index] = vecmin(margin)*1e3

  ac lin 1 10 10
  let gains[index] = db(v(outp) - v(outn))
  destroy all
  let index = index + 1
end

* FIGURES
* Each point is printed with its output and common mode, so a point that missed its target shows.
let index = 0
foreach point mid high low
  let value = outs[index]
  echo "out_{$point}_v = $&value"
  let value = commons[index]
  echo "cm_{$point}_mv = $&value"
  let value = gains[index]
  echo "gain_{$point}_db = $&value"
  let value = margins[index]
  echo "margin_{$point}_mv = $&value"
  let value = copies[index]*1e3
  echo "copy_offset_{$point}_mv = $&value"
  let index = index + 1
end
let gain_db = vecmin(gains)
let margin_mv = vecmin(margins)
echo "margin_mv = $&margin_mv"
echo "gain_db = $&gain_db"
.endc
.end
