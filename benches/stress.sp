gazelle-track stress: largest voltage across each device over a track and a hold, full-scale steps
.include spice/gazelle_bootcell.spice
.include spice/gazelle_bootswitch.spice
.include spice/gazelle_sampler.spice
.include spice/gazelle_cmfb.spice
.include spice/gazelle_core.spice
.include spice/gazelle_sh.spice
.include benches/next_stage.spice

.param fs=20e6

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 100

* SIGNAL AND CLOCK
* Full-scale steps, so each hold swings the outputs across the whole range.
Vsrcp srcp 0 PULSE(1.05 0.55 {0.75/fs} 0.2n 0.2n {1/fs-0.2n} {2/fs})
Vsrcn srcn 0 PULSE(0.55 1.05 {0.75/fs} 0.2n 0.2n {1/fs-0.2n} {2/fs})
Rinp srcp inp 200
Rinn srcn inn 200
Vclk clksrc 0 PULSE({vdd} 0 {0.5/fs} 0.5n 0.5n {0.5/fs-0.5n} {1/fs})
Rclk clksrc clk 50

* DEVICE UNDER TEST
XDUT inp inn outp outn clk vcm iref vdd 0 gazelle_sh

* NEXT STAGE
Bconnect connect 0 V = v(xdut.p2) > 0.5*v(vdd) ? 1 : 0
Bprecharge precharge 0 V = v(xdut.p1) > 0.5*v(vdd) ? 1 : 0
XLOAD outp outn srcp srcn vcm connect precharge next_stage

* START
* At time zero a bounded servo holds CMC so that the output common mode sits on VCM, near the state
* that the CMFB reaches after many cycles, and a switch lets go of CMC after the first step. With CMC
* forced to 0.8 V the common mode started 10 to 30 mV off and was still moving after twelve cycles.
Bstart start 0 V = v(vcm) + 0.8*tanh(100/0.8*((v(outp) + v(outn))/2 - v(vcm)))
Bgo go 0 V = time > 0 ? 0 : 1
Sstart xdut.cmc start go 0 start_switch
.model start_switch sw vt=0.5 vh=0 ron=1k roff=1e15
.ic v(xdut.xp)=1.04 v(xdut.xn)=1.04

* KLU solves the extracted core's matrix about twice as fast as the default solver.
.options klu

.control
set num_threads=1
* The raw time points are written as they are. A 50 ps grid of linearize missed kicks of 10 to 30 ps
* and moved the figure with the sampling phase.
tran 0.05n 400n 300n
set filetype=ascii
write stress.raw
listing expand > stress.lst
.endc
.end
