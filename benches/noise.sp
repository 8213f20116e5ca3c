gazelle-track noise: hold-phase .noise from 1 kHz to 10 GHz plus the sampled kT/C, input referred
.include spice/gazelle_bootcell.spice
.include spice/gazelle_bootswitch.spice
.include spice/gazelle_sampler.spice
.include spice/gazelle_cmfb.spice
.include spice/gazelle_core.spice
.include benches/hold_fixture.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 100

* SIGNAL AND CLOCK
* Six cycles, then CLK stays low, so .op and .ac see the hold phase.
Rinp vcmsrc inp 200
Rinn vcmsrc inn 200
Vclk clk 0 PULSE(0 {vdd} 10n 0.5n 0.5n 24.5n 50n 6)
* The clock generator's outputs start at their hold levels, which lets gmin stepping finish every op.
.nodeset v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p1e)=0 v(xdut.p1eb)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0

* DEVICE UNDER TEST
XDUT inp inn dp dn lp ln clk vcm iref vdd 0 hold_fixture
Cloadp lp 0 0.5p
Cloadn ln 0 0.5p

* FEEDBACK FACTOR
* Zero-volt sources at the OTA outputs carry an ac drive for beta and are shorts for .noise.
Vinjp lp dp DC 0 AC 0.5
Vinjn ln dn DC 0 AC 0.5 180

* SAMPLING CAPACITOR AND TEMPERATURE
XCS cs 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
Vcs cs 0 DC 0 AC 1
Btemp celsius 0 V = temper

* HOLDING RESISTORS
* Nodes with no DC path in hold are held through noiseless resistors. Junction gmin and
* switch leakage outweigh 1 Tohm here, so 1 Gohm is used, which puts the holding poles below
* 100 Hz, under the 1 kHz band edge. The top plates are held at VX. CMC is held by a servo
* on the output common mode about CMC's transient value, whose loop gain is below 0.02 above
* 10 MHz. Referred to VCMB, which the bias generator now drives from CMC, that servo left .op
* without a solution at ss, -20 C. The boosted gates of the switches that are on in hold, and
* their capacitor tops, are held at their transient values, since their DC level in .op is
* otherwise set by leakage alone.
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

.control
set num_threads=1
* Steps of up to 0.2 ns between edges move no figure by more than a tenth of its margin.
tran 0.1n 400n 0 0.2n
alter von dc=0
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
let out_cm = (v(lp) + v(ln))/2
echo "op_cm_v = $&out_cm"
let celsius = v(celsius)

ac lin 1 1e6 1e6
let beta = mag((v(xdut.xp) - v(xdut.xn))/(v(lp) - v(ln)))
let cs = mag(i(vcs))/(2*pi*1e6)
let ktc_v2 = 2*1.380649e-23*(op1.celsius + 273.15)/(beta*cs)
let ktc_uv = sqrt(ktc_v2)*1e6
let cs_pf = cs*1e12
echo "beta = $&beta"
echo "cs_pf = $&cs_pf"
echo "ktc_uv = $&ktc_uv"

* The flicker and thermal bands are integrated by two runs, since meas does not read .noise.
noise v(lp, ln) vinjp dec 20 1e3 1e6
let low_v2 = onoise_total^2
let low_uv = onoise_total*1e6
echo "flicker_band_uv = $&low_uv"
noise v(lp, ln) vinjp dec 20 1e6 1e10
let high_v2 = onoise_total^2
let high_uv = onoise_total*1e6
echo "thermal_band_uv = $&high_uv"
let total_uv = sqrt(ac1.ktc_v2 + noise2.low_v2 + high_v2)*1e6
let hold_uv = sqrt(noise2.low_v2 + high_v2)*1e6
echo "hold_uv = $&hold_uv"
echo "total_uv = $&total_uv"

* CURVES
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata noise_flicker.dat noise1.onoise_spectrum
wrdata noise_thermal.dat noise3.onoise_spectrum
.endc
.end
