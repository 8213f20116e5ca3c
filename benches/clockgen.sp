Clock generator phases, gaps, skew and supply current

* SUPPLY AND CLOCK
Vsupply vdd 0 {vdd}
Vclock clock_source 0 PULSE(0 {vdd} 0.5n 0.5n 0.5n 24.5n 50n)
Rclock clock_source clk 50

* DEVICE UNDER TEST
Xclockgen clk p1 p1b p1e p1eb p2 p2b p1s p1sb p2s p2sb p2e p2eb vdd 0 gazelle_clockgen

* SWITCH LOADS
* Each load is the gate charge of the boosted switches on that phase, taken over a full swing at tt,
* plus 30 fF of route. The complements carry the recharge and discharge devices, so they are heavier.
Cp1 p1 0 55f          $ input, reset and CMFB track switches and the kick inverter, 25 fF of gates
Cp1b p1b 0 85f        $ 53 fF of gates
Cp1e p1e 0 40f        $ top-plate switches, 8 fF of gates
Cp1eb p1eb 0 75f      $ 43 fF of gates
Cp2 p2 0 45f          $ flip and CMFB hold switches, 12 fF of gates
Cp2b p2b 0 65f        $ 35 fF of gates

.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

.control
set num_threads=1
save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) i(vsupply)
tran 5p 151n

* SECOND CYCLE, RISING CLK
meas tran p2_fall when v(p2)=$&half fall=1 from=45n to=70n > /dev/null
meas tran p2b_rise when v(p2b)=$&half rise=1 from=45n to=70n > /dev/null
meas tran p1_rise when v(p1)=$&half rise=1 from=45n to=70n > /dev/null
meas tran p1b_fall when v(p1b)=$&half fall=1 from=45n to=70n > /dev/null
meas tran p1e_rise when v(p1e)=$&half rise=1 from=45n to=70n > /dev/null
meas tran p1eb_fall when v(p1eb)=$&half fall=1 from=45n to=70n > /dev/null

* SECOND CYCLE, FALLING CLK
meas tran clk_fall when v(clk)=$&half fall=1 from=70n to=95n > /dev/null
meas tran p1e_fall when v(p1e)=$&half fall=1 from=70n to=95n > /dev/null
meas tran p1eb_rise when v(p1eb)=$&half rise=1 from=70n to=95n > /dev/null
meas tran p1_fall when v(p1)=$&half fall=1 from=70n to=95n > /dev/null
meas tran p1b_rise when v(p1b)=$&half rise=1 from=70n to=95n > /dev/null
meas tran p2_rise when v(p2)=$&half rise=1 from=70n to=95n > /dev/null
meas tran p2b_fall when v(p2b)=$&half fall=1 from=70n to=95n > /dev/null

* EDGES, 10 TO 90 PERCENT
meas tran p1_tr trig v(p1) val=$&low rise=1 td=45n targ v(p1) val=$&high rise=1 td=45n > /dev/null
meas tran p1_tf trig v(p1) val=$&high fall=1 td=70n targ v(p1) val=$&low fall=1 td=70n > /dev/null
meas tran p1b_tf trig v(p1b) val=$&high fall=1 td=45n targ v(p1b) val=$&low fall=1 td=45n > /dev/null
meas tran p1b_tr trig v(p1b) val=$&low rise=1 td=70n targ v(p1b) val=$&high rise=1 td=70n > /dev/null
meas tran p1e_tr trig v(p1e) val=$&low rise=1 td=45n targ v(p1e) val=$&high rise=1 td=45n > /dev/null
meas tran p1e_tf trig v(p1e) val=$&high fall=1 td=70n targ v(p1e) val=$&low fall=1 td=70n > /dev/null
meas tran p1eb_tf trig v(p1eb) val=$&high fall=1 td=45n targ v(p1eb) val=$&low fall=1 td=45n > /dev/null
meas tran p1eb_tr trig v(p1eb) val=$&low rise=1 td=70n targ v(p1eb) val=$&high rise=1 td=70n > /dev/null
meas tran p2_tf trig v(p2) val=$&high fall=1 td=45n targ v(p2) val=$&low fall=1 td=45n > /dev/null
meas tran p2_tr trig v(p2) val=$&low rise=1 td=70n targ v(p2) val=$&high rise=1 td=70n > /dev/null
meas tran p2b_tr trig v(p2b) val=$&low rise=1 td=45n targ v(p2b) val=$&high rise=1 td=45n > /dev/null
meas tran p2b_tf trig v(p2b) val=$&high fall=1 td=70n targ v(p2b) val=$&low fall=1 td=70n > /dev/null

* SUPPLY CURRENT OVER TWO WHOLE CYCLES
meas tran supply_avg avg i(vsupply) from=50n to=150n > /dev/null

* FIGURES
* A failed measure leaves its vector undefined, so every figure built on it stays unprinted.
let p1e_lead_ns = (p1_fall - p1e_fall)*1e9
let gap_p1_p2_ns = (p2_rise - p1_fall)*1e9
let gap_p2_p1_ns = (p1_rise - p2_fall)*1e9
let gap_p2_p1e_ns = (p1e_rise - p2_fall)*1e9
let p2_delay_ns = (p2_rise - clk_fall)*1e9
let idd_ua = -supply_avg*1e6

* WORST COMPLEMENT SKEW
let missing = 0
foreach name p1_fall p1b_rise p1_rise p1b_fall p1e_fall p1eb_rise p1e_rise p1eb_fall p2_fall p2b_rise p2_rise p2b_fall
  if length($name) > 0
  else
    let missing = missing + 1
  end
end
if missing = 0
  let skew = vector(6)
  let skew[0] = abs(p1_fall - p1b_rise)
  let skew[1] = abs(p1_rise - p1b_fall)
  let skew[2] = abs(p1e_fall - p1eb_rise)
  let skew[3] = abs(p1e_rise - p1eb_fall)
  let skew[4] = abs(p2_fall - p2b_rise)
  let skew[5] = abs(p2_rise - p2b_fall)
  let skew_ns = vecmax(skew)*1e9
end

* SLOWEST EDGE
let missing = 0
foreach name p1_tr p1_tf p1b_tr p1b_tf p1e_tr p1e_tf p1eb_tr p1eb_tf p2_tr p2_tf p2b_tr p2b_tf
  if length($name) > 0
  else
    let missing = missing + 1
  end
end
if missing = 0
  let edge = vector(12)
  let edge[0] = p1_tr
  let edge[1] = p1_tf
  let edge[2] = p1b_tr
  let edge[3] = p1b_tf
  let edge[4] = p1e_tr
  let edge[5] = p1e_tf
  let edge[6] = p1eb_tr
  let edge[7] = p1eb_tf
  let edge[8] = p2_tr
  let edge[9] = p2_tf
  let edge[10] = p2b_tr
  let edge[11] = p2b_tf
  let edge_ns = vecmax(edge)*1e9
end

foreach name p1e_lead_ns gap_p1_p2_ns gap_p2_p1_ns gap_p2_p1e_ns p2_delay_ns skew_ns edge_ns idd_ua
  if length($name) > 0
    let value = $name
    echo "$name = $&value"
  end
end
.endc

.end
