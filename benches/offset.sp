gazelle-track offset: inputs at VCM, differential output 20 ns into the first hold after warm-up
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
Rinp vcmsrc inp 200
Rinn vcmsrc inn 200
Vclk clksrc 0 PULSE({vdd} 0 {0.5/fs} 0.5n 0.5n {0.5/fs-0.5n} {1/fs})
Rclk clksrc clk 50

* DEVICE UNDER TEST
XDUT inp inn outp outn clk vcm iref vdd 0 gazelle_sh

* NEXT STAGE
Bconnect connect 0 V = v(xdut.p2) > 0.5*v(vdd) ? 1 : 0
Bprecharge precharge 0 V = v(xdut.p1) > 0.5*v(vdd) ? 1 : 0
XLOAD outp outn inp inn vcm connect precharge next_stage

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
save v(clk) v(outp) v(outn) v(vcm) v(vdd)
* Steps of up to 0.2 ns between edges move no figure by more than a tenth of its margin.
tran 0.05n 0.36u 0 0.2n
let half = v(vdd)[0]/2
meas tran edge when v(clk)=$&half fall=7
let read = edge + 20e-9
meas tran outp_read find v(outp) at=$&read
meas tran outn_read find v(outn) at=$&read
meas tran vcm_read find v(vcm) at=$&read
let cm_error_mv = abs((outp_read + outn_read)/2 - vcm_read)*1e3
let offset_mv = (outp_read - outn_read)*1e3
echo "cm_error_mv = $&cm_error_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
