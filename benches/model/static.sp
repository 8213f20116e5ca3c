gazelle-track model: offset and even-order error of the sample-and-hold, from holds of VCM and of both full scales
.include spice/gazelle_bootswitch.spice
.include spice/gazelle_sampler.spice
.include spice/gazelle_sh.spice
.include benches/next_stage.spice

.param fs=20e6

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 100

* SIGNAL AND CLOCK
* Twelve tracks at VCM, then a positive full scale, a negative one and VCM again. Each input
* step comes just after the read of the hold before it, so no hold sees its input move.
Vsrcp srcp 0 PWL(0 0.8 580n 0.8 581n 1.05 646n 1.05 647n 0.55 696n 0.55 697n 0.8)
Vsrcn srcn 0 PWL(0 0.8 580n 0.8 581n 0.55 646n 0.55 647n 1.05 696n 1.05 697n 0.8)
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

* The even-order error is a few microvolts, so the run is ten times tighter than the project's reltol.
.option reltol=1e-5

.control
set num_threads=1
save v(clk) v(vdd) v(outp) v(outn)
tran 0.05n 750n
let half = v(vdd)[0]/2
let vout = v(outp) - v(outn)
meas tran plus_clk when v(clk)=half fall=13
meas tran minus_clk when v(clk)=half fall=14
meas tran zero_clk when v(clk)=half fall=15
let plus_read = plus_clk + 20e-9
let minus_read = minus_clk + 20e-9
let zero_read = zero_clk + 20e-9
meas tran plus_out find vout at=$&plus_read
meas tran minus_out find vout at=$&minus_read
meas tran zero_out find vout at=$&zero_read
let even_error_uv = ((plus_out + minus_out)/2 - zero_out)*1e6
echo "plus_v = $&plus_out"
echo "minus_v = $&minus_out"
echo "offset_v = $&zero_out"
echo "even_error_uv = $&even_error_uv"
rusage totalcputime
.endc
.end
