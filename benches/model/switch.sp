gazelle-track model: Ron of the input and top-plate switches over 0.45 to 1.15 V, Cs and VX
.include spice/gazelle_bootswitch.spice
.include spice/gazelle_bias.spice

* The sizes input_width, input_boost, top_width, top_boost, cs_w and cs_l are given as .param lines
* taken from the sample-and-hold and sampler netlists, so a changed switch or capacitor is measured.

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vph ph 0 pulse(0 {vdd} 27n 0.5n 0.5n 22.5n 50n)
Vphb phb 0 pulse({vdd} 0 27n 0.5n 0.5n 22.5n 50n)

* SWITCHES
* Each OUT sits 4 mV above IN, and Ron is the step over the current through the switch.
Vlevel level 0 0.45
Vreference reference 0 0.8
XINPUT level out_input ph phb level vdd 0 gazelle_bootswitch width={input_width} boost={input_boost}
Vinput out_input level 4m
XTOP level out_top ph phb reference vdd 0 gazelle_bootswitch width={top_width} boost={top_boost}
Vtop out_top level 4m

* SAMPLING CAPACITOR
XCS plate 0 sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
Vcs plate 0 DC 0 AC 1

* TOP-PLATE REFERENCE
* CMC sits on VCMB, which balances the common-mode servo. VX is a diode replica that the servo does not reach.
Iref vdd iref 10u
XBIAS iref vbnc vbp vbpc vtail vx vcmb vcmb mvbpc mvbnc mvx vdd 0 gazelle_bias

.control
set num_threads=1
save i(vinput) i(vtop) i(vcs) v(vx)

op
let vx_v = v(vx)
echo "vx_v = $&vx_v"
destroy all

ac lin 1 1e6 1e6
let cs_f = abs(imag(i(vcs)))/(2*pi*1e6)
echo "cs_f = $&cs_f"
destroy all

* RON AT THE END OF THE SECOND ON PHASE
foreach millivolts 450 550 650 750 850 950 1050 1150
  let level = $millivolts/1000
  alter vlevel dc = $&level
  tran 0.05n 100n
  meas tran input_current_$millivolts avg i(vinput) from=96n to=98n
  meas tran top_current_$millivolts avg i(vtop) from=96n to=98n
  let ron = 4m/abs(input_current_$millivolts)
  echo "ron_input_$millivolts = $&ron"
  let ron = 4m/abs(top_current_$millivolts)
  echo "ron_top_$millivolts = $&ron"
  destroy all
end
rusage totalcputime
.endc
.end
