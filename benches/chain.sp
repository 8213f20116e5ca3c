gazelle-track chain: the S/H and the stage on a 1 Vpp differential sine, each residue against 2 Vin - D Vref
.include spice/gazelle_bootswitch.spice
.include spice/gazelle_sampler.spice
.include spice/gazelle_mdac_sc.spice
.include spice/gazelle_mdac.spice
.include spice/gazelle_front.spice

.param fs=20e6

* SUPPLIES AND REFERENCES
* The references come from a buffer's 20 ohm output.
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}
Iref vdd iref 10u
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 100
Vrefp vrefpsrc 0 1.05
Rrefp vrefpsrc vrefp 20
Vrefn vrefnsrc 0 0.55
Rrefn vrefnsrc vrefn 20

* SIGNAL AND CLOCK
* 32 samples a period. The 15th sample, the first read after fourteen warm-up cycles, falls on the
* trough, and the 31st on the crest. The stage's common mode starts about 45 mV low at tt and takes
* about eight cycles to come within 5 mV of VCM.
Vsrcp srcp 0 SIN(0.8 0.25 {fs/32} 0 0 106.875)
Vsrcn srcn 0 SIN(0.8 -0.25 {fs/32} 0 0 106.875)
Rinp srcp inp 200
Rinn srcn inn 200
Vclk clksrc 0 PULSE({vdd} 0 {0.5/fs} 0.5n 0.5n {0.5/fs-0.5n} {1/fs})
Rclk clksrc clk 50
Vrstn rstn 0 PWL(0 0 60n 0 60.5n {vdd})
.csparam stop={31.5/fs + 4n}

* DEVICE UNDER TEST
XDUT inp inn resp resn d1 d0 err clk rstn vcm vrefp vrefn iref vdd vddm 0 gazelle_front

* NEXT STAGE
Cnextp resp 0 0.25p
Cnextn resn 0 0.25p

* START
* At time zero bounded servos hold both CMC nodes so that each output common mode sits on VCM, and
* switches let go of them after the first step. The stage's servo samples CMC through a boosted switch,
* whose gate has no DC level, so its sample node starts on CMC through a switch as well. Left to .op it
* started the stage's common mode 47 mV low.
Bstart start 0 V = v(vcm) + 0.8*tanh(100/0.8*((v(xdut.outp) + v(xdut.outn))/2 - v(vcm)))
Bstage stage 0 V = v(vcm) + 0.8*tanh(100/0.8*((v(resp) + v(resn))/2 - v(vcm)))
Bgo go 0 V = time > 0 ? 0 : 1
Sstart xdut.cmc start go 0 start_switch
Sstage xdut.xstage.cmc stage go 0 start_switch
Ssense xdut.xstage.xservo.sense xdut.xstage.cmc go 0 start_switch
.model start_switch sw vt=0.5 vh=0 ron=1k roff=1e15
.ic v(xdut.xp)=1.04 v(xdut.xn)=1.04

.options klu

.control
set num_threads=1
save v(clk) v(xdut.outp) v(xdut.outn) v(resp) v(resn) v(xdut.p2e) v(xdut.p1s) v(d1) v(d0) v(err) v(vcm) v(vrefpsrc) v(vrefnsrc) v(vdd) i(vddm)
tran 0.05n $&stop 0 0.2n
let clk = v(clk)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let resp = v(resp)
let resn = v(resn)
let p2e = v(xdut.p2e)
let p1s = v(xdut.p1s)
let d1 = v(d1)
let d0 = v(d0)
let err = v(err)
let vcm = v(vcm)
let vref = v(vrefpsrc) - v(vrefnsrc)
let vdd = v(vdd)
let stage_current = -i(vddm)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata chain.dat clk outp outn resp resn p2e p1s d1 d0 err vcm vref vdd stage_current
.endc
.end
