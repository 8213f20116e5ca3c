gazelle-track front_startup: VDD ramp of 1 us from all nodes at 0 V with the clock running, the whole front end
.include spice/gazelle_bootswitch.spice
.include spice/gazelle_sampler.spice
.include spice/gazelle_mdac_sc.spice
.include spice/gazelle_mdac.spice
.include spice/gazelle_front.spice

.param fs=20e6

* SUPPLIES AND REFERENCES
Vdd vdd 0 PWL(0 0 1u {vdd})
Vddm vddm 0 PWL(0 0 1u {vdd})
Vramp ramp 0 PWL(0 0 1u 1)
Bref vdd iref I = 10u*v(ramp)
Bcm vcmsrc 0 V = 0.8*v(ramp)
Rcm vcmsrc vcm 100
Brefp vrefpsrc 0 V = 1.05*v(ramp)
Rrefp vrefpsrc vrefp 20
Brefn vrefnsrc 0 V = 0.55*v(ramp)
Rrefn vrefnsrc vrefn 20

* INPUT, CLOCK AND RESET
Rinp vcmsrc inp 200
Rinn vcmsrc inn 200
Vunit unit 0 PULSE(1 0 {0.5/fs} 0.5n 0.5n {0.5/fs-0.5n} {1/fs})
Bclk clksrc 0 V = v(vdd)*v(unit)
Rclk clksrc clk 50
Brstn rstn 0 V = time > 1.1u ? v(vdd) : 0

* DEVICE UNDER TEST
XDUT inp inn resp resn d1 d0 err clk rstn vcm vrefp vrefn iref vdd vddm 0 gazelle_front
Cnextp resp 0 0.25p
Cnextn resn 0 0.25p

* The run is 4.2 us long, so a start-up of up to 2.8 us after the supply reaches 90 % can still show ten
* settled cycles. At ss, -20 C the stage's common mode is railed for about 1 us of its start.
.options klu

.control
set num_threads=1
save v(vdd) v(clk) v(xdut.outp) v(xdut.outn) v(resp) v(resn) v(vcm) i(vdd) i(vddm)
tran 0.5n 4.2u uic
let supply = v(vdd)
let clk = v(clk)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let resp = v(resp)
let resn = v(resn)
let vcm = v(vcm)
let current = -i(vdd) - i(vddm)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.dat supply clk outp outn resp resn vcm current
.endc
.end
