gazelle-track track: 32 held samples of a full-scale sine at fs/64, trough to crest
.include spice/gazelle_bootcell.spice
.include spice/gazelle_bootswitch.spice
.include spice/gazelle_sampler.spice
.include spice/gazelle_cmfb.spice
.include spice/gazelle_core.spice
.include spice/gazelle_sh.spice
.include benches/next_stage.spice

.param fs=20e6
.param fin={fs/64}
.param phase={-90 - 360*12.5/64}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 100

* SIGNAL AND CLOCK
Vsrcp srcp 0 SIN(0.8 0.25 {fin} 0 0 {phase})
Vsrcn srcn 0 SIN(0.8 -0.25 {fin} 0 0 {phase})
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
save v(clk) v(xdut.p1e) v(outp) v(outn) v(vcm) v(srcp) v(srcn) v(vdd) i(vdd)
* Steps of up to 0.2 ns between edges move no figure by more than a tenth of its margin.
tran 0.05n 2.25u 0 0.2n
let clk = v(clk)
let p1e = v(xdut.p1e)
let outp = v(outp)
let outn = v(outn)
let vcm = v(vcm)
let srcp = v(srcp)
let srcn = v(srcn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata track.dat clk p1e outp outn vcm srcp srcn
let supply = -i(vdd)*v(vdd)
meas tran supply_w avg supply from=600n to=2.2u
let power_mw = supply_w*1e3
echo "power_mw = $&power_mw"
.endc
.end
