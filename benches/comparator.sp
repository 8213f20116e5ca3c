comparator: threshold, decision delay and power of the sub-ADC comparator

.include spice/gazelle_bootcell.spice
.include spice/gazelle_comparator.spice

* SUPPLIES AND REFERENCES
* The references come through 20 ohm, as from the reference buffer.
VSUPPLY vdd 0 {vdd}
VREFP reference_p 0 1.05
RREFP reference_p vrefp 20
VREFN reference_n 0 0.55
RREFN reference_n vrefn 20
* The stage resets the comparators' top plates to VCM.
VCM vcm 0 0.8

* HELD INPUT, SET BY ALTER
VINP inp 0 0.8625
VINN inn 0 0.7375

* SAMPLE PHASE
* P2E is high from 2.15 to 25.15 ns at 50 %, so each search run starts with every boost capacitor charged.
VP2E p2e 0 PULSE(0 {vdd} 2n 0.3n 0.3n 22.7n 50n)
VP2EB p2eb 0 PULSE({vdd} 0 2n 0.3n 0.3n 22.7n 50n)

* DEVICE UNDER TEST AND LOGIC LOADS
Xcomparator inp inn vrefp vrefn vcm vcm p2e p2eb out outb done vdd 0 gazelle_comparator
Cout out 0 5f
Coutb outb 0 5f
Cdone done 0 5f

* The top plates float at the operating point. Starting them near their lifted level keeps the
* first reset from kicking the floating bottom plates above VDD.
.ic v(xcomparator.top_p)=1.2 v(xcomparator.top_n)=1.2

.csparam supply={vdd}

.control
set num_threads=1
option noinit
save v(out) v(outb) v(done) v(p2e)
let half = supply/2

* THRESHOLD SEARCH
* Bisection on the differential input, one decision a run. The window of 256 mV around Vref/4
* comes down to 0.125 mV in eleven runs, so the delay runs below are within 0.07 mV of 1 mV past
* the threshold. At ss, -20 C the delay changes by about 60 ps between 0.75 and 1.25 mV.
let low = -0.003
let high = 0.253
let undecided = 0
repeat 11
  let middle = (low + high)/2
  let positive = 0.8 + middle/2
  let negative = 0.8 - middle/2
  alter vinp dc = $&positive
  alter vinn dc = $&negative
  tran 50p 27.5n
  let last = length(v(out)) - 1
  let out_end = v(out)[last]
  let outb_end = v(outb)[last]
  if out_end > half
    let high = middle
  else
    let low = middle
  end
  if abs(out_end - outb_end) < half
    let undecided = undecided + 1
  end
  destroy all
end
let threshold = (low + high)/2

* DECISION DELAY, 1 MV EACH SIDE
* Decisions against the search's own sign count as wrong, and so does a DONE that never rises.
let wrong = 0
let above = -1
let below = -1
let positive = 0.8 + (threshold + 0.001)/2
let negative = 0.8 - (threshold + 0.001)/2
alter vinp dc = $&positive
alter vinn dc = $&negative
tran 50p 27.5n
meas tran fall_above when v(p2e)=$&half fall=1 > /dev/null
meas tran done_above when v(done)=$&half rise=1 from=25n > /dev/null
let last = length(v(out)) - 1
if v(out)[last] < half
  let wrong = wrong + 1
end
let above = done_above - fall_above
if above <= 0
  let wrong = wrong + 1
end
destroy all
let positive = 0.8 + (threshold - 0.001)/2
let negative = 0.8 - (threshold - 0.001)/2
alter vinp dc = $&positive
alter vinn dc = $&negative
tran 50p 27.5n
meas tran fall_below when v(p2e)=$&half fall=1 > /dev/null
meas tran done_below when v(done)=$&half rise=1 from=25n > /dev/null
let last = length(v(outb)) - 1
if v(outb)[last] < half
  let wrong = wrong + 1
end
let below = done_below - fall_below
if below <= 0
  let wrong = wrong + 1
end
destroy all

* POWER AND OUTPUT STATES OVER TWO CYCLES
* The input stands 0.3 V past the threshold, and one latch side still falls and is precharged
* every cycle. Every source's power is counted, the clocks' and references' too.
save all
let positive = 0.8 + (threshold + 0.3)/2
let negative = 0.8 - (threshold + 0.3)/2
alter vinp dc = $&positive
alter vinn dc = $&negative
tran 50p 77.5n
let total = -(v(vdd)*i(vsupply) + v(reference_p)*i(vrefp) + v(reference_n)*i(vrefn) + v(vcm)*i(vcm) + v(inp)*i(vinp) + v(inn)*i(vinn) + v(p2e)*i(vp2e) + v(p2eb)*i(vp2eb))
meas tran power_avg avg total from=27.15n to=77.15n > /dev/null
meas tran supply_avg avg i(vsupply) from=27.15n to=77.15n > /dev/null
meas tran out_decided find v(out) at=50n > /dev/null
meas tran outb_decided find v(outb) at=50n > /dev/null
meas tran done_decided find v(done) at=50n > /dev/null
meas tran out_reset find v(out) at=74n > /dev/null
meas tran outb_reset find v(outb) at=74n > /dev/null
meas tran done_reset find v(done) at=74n > /dev/null
let errors = 0
if out_decided < 0.9*supply
  let errors = errors + 1
end
if outb_decided > 0.1*supply
  let errors = errors + 1
end
if done_decided < 0.9*supply
  let errors = errors + 1
end
if out_reset > 0.1*supply
  let errors = errors + 1
end
if outb_reset > 0.1*supply
  let errors = errors + 1
end
if done_reset > 0.1*supply
  let errors = errors + 1
end

* FIGURES
* A search run that left the latch undecided voids the threshold. A wrong or missing decision
* voids the delay, and so do outputs that are not undecided in the sample phase or that lose the
* decision before it ends.
if undecided = 0
  let threshold_mv = threshold*1e3
  let threshold_error_mv = threshold_mv - 125
  let threshold_nominal_mv = abs(threshold_error_mv)
  echo "threshold_mv = $&threshold_mv"
  echo "threshold_error_mv = $&threshold_error_mv"
  echo "threshold_nominal_mv = $&threshold_nominal_mv"
else
  echo "comparator: $&undecided search runs ended undecided, so no threshold is printed"
end
if wrong + errors = 0
  let delay_above_ns = above*1e9
  let delay_below_ns = below*1e9
  let delay_ns = max(delay_above_ns, delay_below_ns)
  echo "delay_above_ns = $&delay_above_ns"
  echo "delay_below_ns = $&delay_below_ns"
  echo "delay_ns = $&delay_ns"
else
  echo "comparator: $&wrong wrong decisions and $&errors wrong output states, so no delay is printed"
end
let power_uw = power_avg*1e6
let supply_uw = -supply_avg*supply*1e6
echo "power_uw = $&power_uw"
echo "supply_uw = $&supply_uw"
echo "state_errors = $&errors"
rusage totalcputime
.endc

.end
