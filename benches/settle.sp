gazelle-track settle: 1 V differential step, error at tsettle against a 200 ns hold
.include spice/gazelle_bootcell.spice
.include spice/gazelle_bootswitch.spice
.include spice/gazelle_sampler.spice
.include spice/gazelle_cmfb.spice
.include spice/gazelle_core.spice
.include spice/gazelle_sh.spice
.include benches/next_stage.spice

.param fs=20e6
.param tsettle=20e-9

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 100

* SIGNAL AND CLOCK
* The input toggles in mid-hold, so every track sees the opposite full scale of the last one.
Vsrcp srcp 0 PULSE(1.05 0.55 {0.75/fs} 0.2n 0.2n {1/fs-0.2n} {2/fs})
Vsrcn srcn 0 PULSE(0.55 1.05 {0.75/fs} 0.2n 0.2n {1/fs-0.2n} {2/fs})
Rinp srcp inp 200
Rinn srcn inn 200
* Six clock cycles, then the seventh hold is stretched to 200 ns.
Vclk clksrc stretch PULSE({vdd} 0 {0.5/fs} 0.5n 0.5n {0.5/fs-0.5n} {1/fs} 6)
Vstretch stretch 0 PULSE(0 {-vdd} {6.5/fs} 0.5n 0.5n 1 2)
.csparam stop={6.5/fs + 202n}
Rclk clksrc clk 50
Vtsettle tsettle 0 {tsettle}
Vfs fs 0 {fs}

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
save v(clk) v(outp) v(outn) v(vcm) v(vdd) v(tsettle) v(fs)
* Steps of up to 0.2 ns between edges move no figure by more than a tenth of its margin.
tran 0.05n $&stop 0 0.2n
let half = v(vdd)[0]/2
let wait = v(tsettle)[0]
meas tran edge when v(clk)=$&half fall=7
let early = edge + wait
let late = edge + 200e-9 - 1e-9
meas tran outp_early find v(outp) at=$&early
meas tran outn_early find v(outn) at=$&early
meas tran vcm_early find v(vcm) at=$&early
meas tran outp_late find v(outp) at=$&late
meas tran outn_late find v(outn) at=$&late
let before = late - 1/v(fs)[0]
meas tran outp_before find v(outp) at=$&before
meas tran outn_before find v(outn) at=$&before
let cm_error_mv = abs((outp_early + outn_early)/2 - vcm_early)*1e3
let final_v = outp_late - outn_late
let error_mv = abs((outp_early - outn_early) - final_v)*1e3

* HOLD COMMON MODE
* Worst distance from VCM between the read and the end of the stretched hold, so a common mode that
* crosses VCM at the read and rests outside its band later is seen.
let cm = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm_high max cm from=$&early to=$&late
meas tran cm_low min cm from=$&early to=$&late
let ends = vector(2)
let ends[0] = abs(cm_high)
let ends[1] = abs(cm_low)
let cm_hold_mv = vecmax(ends)*1e3

* FEEDTHROUGH
* The input toggles every period through the stretched hold, so the last two periods end on
* opposite input states, each read well after its toggle.
let feedthrough_mv = abs((outp_late - outn_late) - (outp_before - outn_before))*1e3
echo "final_v = $&final_v"
echo "cm_error_mv = $&cm_error_mv"
echo "error_mv = $&error_mv"
echo "cm_hold_mv = $&cm_hold_mv"
echo "feedthrough_mv = $&feedthrough_mv"

* CURVES
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settle.dat clk outp outn vcm
.endc
.end
