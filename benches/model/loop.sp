gazelle-track model: hold-loop crossover and phase margin by Middlebrook injection, slew from a full-scale step, and hold delay
.include spice/gazelle_bootswitch.spice
.include spice/gazelle_sampler.spice
.include benches/hold_fixture.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 100

* SIGNAL AND CLOCK
* The fourth track takes a full-scale differential input, whose hold gives the slew rate. The
* inputs are at VCM before and after it. Then CLK stays low, so .op and .ac see the hold phase
* with the output at VCM.
Vsrcp srcp 0 PWL(0 0.8 140n 0.8 141n 1.05 195n 1.05 196n 0.8)
Vsrcn srcn 0 PWL(0 0.8 140n 0.8 141n 0.55 195n 0.55 196n 0.8)
Rinp srcp inp 200
Rinn srcn inn 200
Vclk clk 0 PULSE(0 {vdd} 10n 0.5n 0.5n 24.5n 50n 6)
* The clock generator's outputs start at their hold levels, which lets gmin stepping finish every op.
.nodeset v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p1e)=0 v(xdut.p1eb)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0

* DEVICE UNDER TEST
XDUT inp inn dp dn lp ln clk vcm iref vdd 0 hold_fixture
Cloadp lp 0 0.5p
Cloadn ln 0 0.5p

* INJECTION
Vinjp lp dp DC 0 AC 0
Vinjn ln dn DC 0 AC 0
Iinjp 0 lp DC 0 AC 0
Iinjn 0 ln DC 0 AC 0

* HOLDING RESISTORS
* Nodes with no DC path in hold are held through noiseless 1 Gohm resistors, as in the loop
* bench: the top plates at VX, CMC by a servo on the output common mode, and the boosted gates
* of the switches that are on in hold, with their capacitor tops, at their transient values.
Rhold1 xdut.xp xdut.vx 1G noisy=0
Rhold2 xdut.xn xdut.vx 1G noisy=0
Rhold3 xdut.cmc hold3 1G noisy=0
Bhold3 hold3 0 V = v(reference3) + 0.8*tanh(2/0.8*((v(dp) + v(dn))/2 - v(vcm)))
Vreference3 reference3 0 0.8
Rhold4 xdut.xsampler.x3.top hold4 1G noisy=0
Rhold5 xdut.xsampler.x4.top hold5 1G noisy=0
Rhold6 xdut.xcore.x2_x5_top hold6 1G noisy=0
Rhold7 xdut.xcore.x2_x6_top hold7 1G noisy=0
Rhold8 xdut.xcore.x2_x7_top hold8 1G noisy=0
Rhold9 xdut.xcore.x2_x8_top hold9 1G noisy=0
Rhold10 xdut.xsampler.x3.gate hold10 1G noisy=0
Rhold11 xdut.xsampler.x4.gate hold11 1G noisy=0
Rhold12 xdut.xcore.x2_x5_gate hold12 1G noisy=0
Rhold13 xdut.xcore.x2_x6_gate hold13 1G noisy=0
Rhold14 xdut.xcore.x2_x7_gate hold14 1G noisy=0
Rhold15 xdut.xcore.x2_x8_gate hold15 1G noisy=0
Vhold4 hold4 0 2.6
Vhold5 hold5 0 2.6
Vhold6 hold6 0 2.6
Vhold7 hold7 0 2.6
Vhold8 hold8 0 2.6
Vhold9 hold9 0 2.6
Vhold10 hold10 0 2.6
Vhold11 hold11 0 2.6
Vhold12 hold12 0 2.6
Vhold13 hold13 0 2.6
Vhold14 hold14 0 2.6
Vhold15 hold15 0 2.6

* START
* At time zero a bounded servo holds CMC so that the output common mode sits on VCM, near the state
* that the CMFB reaches after many cycles, and a switch lets go of CMC after the first step. With CMC
* forced to 0.8 V the common mode started 10 to 30 mV off and was still moving after twelve cycles.
Bstart start 0 V = v(vcm) + 0.8*tanh(100/0.8*((v(lp) + v(ln))/2 - v(vcm)))
* The switch is opened for .op too, in which time is zero.
Von on 0 1
Bgo go 0 V = v(on)*(time > 0 ? 0 : 1)
Sstart xdut.cmc start go 0 start_switch
.model start_switch sw vt=0.5 vh=0 ron=1k roff=1e15
.ic v(xdut.xp)=1.04 v(xdut.xn)=1.04

* KLU solves the extracted core's matrix about twice as fast as the default solver.
.options klu

.control
set num_threads=1
tran 0.1n 400n
alter von dc=0

* STEP AND HOLD DELAY
* The slew rate is taken from 20 % to 60 % of the held value, which the output reaches from the
* reset level of zero.
let half = v(vdd)[0]/2
let vout = v(dp) - v(dn)
meas tran clk_fall when v(clk)=half fall=4
meas tran p2_rise when v(xdut.p2)=half rise=1 from=180n
let read = clk_fall + 20e-9
meas tran step_final find vout at=$&read
let low = 0.2*step_final
let high = 0.6*step_final
meas tran step_low when vout=$&low rise=1 from=$&clk_fall
meas tran step_high when vout=$&high rise=1 from=$&clk_fall
let hold_delay = p2_rise - clk_fall
echo "hold_delay_s = $&hold_delay"
echo "step_final_v = $&step_final"
let step_low_s = step_low - clk_fall
let step_high_s = step_high - clk_fall
echo "step_low_s = $&step_low_s"
echo "step_high_s = $&step_high_s"

* HOLDING VALUES
let last = length(v(xdut.xsampler.x3.top)) - 1
let reference3 = v(xdut.cmc)[last]
let hold4 = v(xdut.xsampler.x3.top)[last]
let hold5 = v(xdut.xsampler.x4.top)[last]
let hold6 = v(xdut.xcore.x2_x5_top)[last]
let hold7 = v(xdut.xcore.x2_x6_top)[last]
let hold8 = v(xdut.xcore.x2_x7_top)[last]
let hold9 = v(xdut.xcore.x2_x8_top)[last]
let hold10 = v(xdut.xsampler.x3.gate)[last]
let hold11 = v(xdut.xsampler.x4.gate)[last]
let hold12 = v(xdut.xcore.x2_x5_gate)[last]
let hold13 = v(xdut.xcore.x2_x6_gate)[last]
let hold14 = v(xdut.xcore.x2_x7_gate)[last]
let hold15 = v(xdut.xcore.x2_x8_gate)[last]
alter vreference3 dc = $&reference3
alter vhold4 dc = $&hold4
alter vhold5 dc = $&hold5
alter vhold6 dc = $&hold6
alter vhold7 dc = $&hold7
alter vhold8 dc = $&hold8
alter vhold9 dc = $&hold9
alter vhold10 dc = $&hold10
alter vhold11 dc = $&hold11
alter vhold12 dc = $&hold12
alter vhold13 dc = $&hold13
alter vhold14 dc = $&hold14
alter vhold15 dc = $&hold15
op
let vx_v = v(xdut.vx)
echo "vx_v = $&vx_v"

* DIFFERENTIAL LOOP, VOLTAGE THEN CURRENT INJECTION
alter vinjp acmag = 1
alter vinjn acmag = 1
alter vinjn acphase = 180
ac dec 40 1e3 1e10
let tv = -v(dp)/v(lp)
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
alter iinjn acphase = 180
ac dec 40 1e3 1e10
let ti = i(vinjp)/(1 - i(vinjp))
let loop_dm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag_dm = db(loop_dm)
let phase_dm = 180/pi*cph(loop_dm)
meas ac crossover when mag_dm=0 fall=1
meas ac crossover_phase find phase_dm when mag_dm=0 fall=1
meas ac low_loop find mag_dm at=1e3
echo "crossover_hz = $&crossover"
echo "crossover_phase_deg = $&crossover_phase"
echo "dc_loop_db = $&low_loop"
rusage totalcputime
.endc
.end
