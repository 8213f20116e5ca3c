gazelle-track startup: VDD ramp of 1 us from all nodes at 0 V with the clock running
.include spice/gazelle_bootcell.spice
.include spice/gazelle_bootswitch.spice
.include spice/gazelle_sampler.spice
.include spice/gazelle_cmfb.spice
.include spice/gazelle_core.spice
.include spice/gazelle_sh.spice
.include benches/next_stage.spice

.param fs=20e6

* SUPPLIES AND REFERENCES
* The clock, VCM and the reference current ramp with VDD, as their sources share its supply.
Vdd vdd 0 PWL(0 0 1u {vdd})
Vramp ramp 0 PWL(0 0 1u 1)
Bref vdd iref I = 10u*v(ramp)
Bcm vcmsrc 0 V = 0.8*v(ramp)
Rcm vcmsrc vcm 100

* SIGNAL AND CLOCK
Rinp vcmsrc inp 200
Rinn vcmsrc inn 200
Vunit unit 0 PULSE(1 0 {0.5/fs} 0.5n 0.5n {0.5/fs-0.5n} {1/fs})
Bclk clksrc 0 V = v(vdd)*v(unit)
Rclk clksrc clk 50

* DEVICE UNDER TEST
XDUT inp inn outp outn clk vcm iref vdd 0 gazelle_sh

* NEXT STAGE
Bconnect connect 0 V = v(xdut.p2) > 0.5*v(vdd) ? 1 : 0
Bprecharge precharge 0 V = v(xdut.p1) > 0.5*v(vdd) ? 1 : 0
* The input is zero differential here, and a precharge sign taken from it chatters and stalls the
* time step. The load is precharged to OUTP low and OUTN high instead.
XLOAD outp outn vdd 0 vcm connect precharge next_stage

* KLU solves the extracted core's matrix about twice as fast as the default solver.
.options klu

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn) v(vcm) i(vdd)
tran 0.5n 3.5u uic
let supply = v(vdd)
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let vcm = v(vcm)
let current = -i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.dat supply clk outp outn vcm current
.endc
.end
