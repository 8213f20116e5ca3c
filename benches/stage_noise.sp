gazelle-track stage_noise: the stage's amplify-phase .noise from 1 kHz to 10 GHz over its gain, plus the top plate's sampled kT/C, input referred
.include spice/gazelle_bootswitch.spice
.include spice/gazelle_mdac_sc.spice
.include spice/gazelle_cmfb.spice
.include benches/stage_fixture.spice

* SUPPLIES AND REFERENCES
* The references come from a buffer's 20 ohm output.
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 100
Vrefp vrefpsrc 0 1.05
Rrefp vrefpsrc vrefp 20
Vrefn vrefnsrc 0 0.55
Rrefn vrefnsrc vrefn 20

* SIGNAL AND CLOCK
* CLK starts high, runs six cycles and then stays high, so .op and .ac see the amplify phase.
Rinp vcmsrc inp 200
Rinn vcmsrc inn 200
Vclk clk 0 PULSE({vdd} 0 10n 0.5n 0.5n 24.5n 50n 6)
* The clock generator's outputs start at their amplify levels, which lets gmin stepping finish every op.
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1e)={vdd} v(xdut.p1eb)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
.nodeset v(xdut.p1s)={vdd} v(xdut.p1sb)=0 v(xdut.p2s)=0 v(xdut.p2sb)={vdd} v(xdut.p2e)=0 v(xdut.p2eb)={vdd}

* SELECTS
* D = 0: the middle select follows the amplify phase, as the logic drives it once both comparators are done.
Bmid selmid 0 V = v(xdut.p1s)

* DEVICE UNDER TEST
XDUT inp inn dp dn lp ln 0 selmid 0 shcmc clk vcm vrefp vrefn iref vdd 0 stage_fixture
Cnextp lp 0 0.25p
Cnextn ln 0 0.25p

* SAMPLE-AND-HOLD CMC
* The bias generator's VCMB, which sets the sink gate of the MVBNC replica, follows the S/H's CMC, and
* this fixture has no S/H. The stage's sinks are at the S/H's sink density, so the stage's own CMC stands
* in for it through the warm-up. It is then frozen at its last value, since the S/H's CMC carries no
* signal of the stage.
Bshcmc shcmc 0 V = v(on)*v(xdut.cmc) + (1 - v(on))*v(referencesh)
Vreferencesh referencesh 0 0.8

* FEEDBACK NETWORK
* Zero-volt sources at the OTA outputs carry an ac drive for the feedback factor and are shorts for
* .noise. Currents into the top plates and into the Cs bottom plates give the other two ac runs, from
* which the top plate's capacitances and the stage's gain are solved.
Vinjp lp dp DC 0 AC 0
Vinjn ln dn DC 0 AC 0
Itopp 0 xdut.xp DC 0 AC 0
Itopn 0 xdut.xn DC 0 AC 0
Ibottomp 0 xdut.xsc.bsp DC 0 AC 0
Ibottomn 0 xdut.xsc.bsn DC 0 AC 0
Btemp celsius 0 V = temper

* HOLDING RESISTORS
* Nodes with no DC path in amplify are held through noiseless 1 Gohm resistors, as in the S/H's noise
* bench. The top plates are held at MVX. CMC is held by a servo on the output common mode about its
* transient value. The boosted gates of the switches that are on in amplify (flip, middle DAC and the
* CMFB's refresh switches and the servo's sample switch), and their capacitor tops, are held at their
* transient values.
Rhold1 xdut.xp xdut.mvx 1G noisy=0
Rhold2 xdut.xn xdut.mvx 1G noisy=0
Rhold3 xdut.cmc hold3 1G noisy=0
Bhold3 hold3 0 V = v(reference3) + 0.8*tanh(2/0.8*((v(dp) + v(dn))/2 - v(vcm)))
Vreference3 reference3 0 0.8
Rhold4 xdut.xsc.x8.top hold4 1G noisy=0
Rhold5 xdut.xsc.x9.top hold5 1G noisy=0
Rhold6 xdut.xsc.x11.top hold6 1G noisy=0
Rhold7 xdut.xsc.x14.top hold7 1G noisy=0
Rhold8 xdut.xcmfb.x5_top hold8 1G noisy=0
Rhold9 xdut.xcmfb.x6_top hold9 1G noisy=0
Rhold10 xdut.xcmfb.x7_top hold10 1G noisy=0
Rhold11 xdut.xcmfb.x8_top hold11 1G noisy=0
Rhold12 xdut.xsc.x8.gate hold12 1G noisy=0
Rhold13 xdut.xsc.x9.gate hold13 1G noisy=0
Rhold14 xdut.xsc.x11.gate hold14 1G noisy=0
Rhold15 xdut.xsc.x14.gate hold15 1G noisy=0
Rhold16 xdut.xcmfb.x5_gate hold16 1G noisy=0
Rhold17 xdut.xcmfb.x6_gate hold17 1G noisy=0
Rhold18 xdut.xcmfb.x7_gate hold18 1G noisy=0
Rhold19 xdut.xcmfb.x8_gate hold19 1G noisy=0
Rhold20 xdut.xservo.x1_top hold20 1G noisy=0
Rhold21 xdut.xservo.x1_gate hold21 1G noisy=0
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
Vhold16 hold16 0 2.6
Vhold17 hold17 0 2.6
Vhold18 hold18 0 2.6
Vhold19 hold19 0 2.6
Vhold20 hold20 0 2.6
Vhold21 hold21 0 2.6

* START
* At time zero a bounded servo holds CMC so that the output common mode sits on VCM, and the top
* plates sit on MVX. Switches let go of both after the first step.
Bstart start 0 V = v(vcm) + 0.8*tanh(100/0.8*((v(lp) + v(ln))/2 - v(vcm)))
* The switches are opened for .op too, in which time is zero.
Von on 0 1
Bgo go 0 V = v(on)*(time > 0 ? 0 : 1)
Sstart xdut.cmc start go 0 start_switch
Sstartp xdut.xp xdut.mvx go 0 start_switch
Sstartn xdut.xn xdut.mvx go 0 start_switch
.model start_switch sw vt=0.5 vh=0 ron=1k roff=1e15

* KLU breaks .noise, so the default solver is kept.

.control
set num_threads=1
* The run ends 14.5 ns into the sixth amplify phase.
tran 0.1n 300n 0 0.2n
alter von dc=0
let last = length(v(xdut.cmc)) - 1
let reference3 = v(xdut.cmc)[last]
let referencesh = v(shcmc)[last]
let hold4 = v(xdut.xsc.x8.top)[last]
let hold5 = v(xdut.xsc.x9.top)[last]
let hold6 = v(xdut.xsc.x11.top)[last]
let hold7 = v(xdut.xsc.x14.top)[last]
let hold8 = v(xdut.xcmfb.x5_top)[last]
let hold9 = v(xdut.xcmfb.x6_top)[last]
let hold10 = v(xdut.xcmfb.x7_top)[last]
let hold11 = v(xdut.xcmfb.x8_top)[last]
let hold12 = v(xdut.xsc.x8.gate)[last]
let hold13 = v(xdut.xsc.x9.gate)[last]
let hold14 = v(xdut.xsc.x11.gate)[last]
let hold15 = v(xdut.xsc.x14.gate)[last]
let hold16 = v(xdut.xcmfb.x5_gate)[last]
let hold17 = v(xdut.xcmfb.x6_gate)[last]
let hold18 = v(xdut.xcmfb.x7_gate)[last]
let hold19 = v(xdut.xcmfb.x8_gate)[last]
let hold20 = v(xdut.xservo.x1_top)[last]
let hold21 = v(xdut.xservo.x1_gate)[last]
let tran_cm = (v(lp)[last] + v(ln)[last])/2
alter vreference3 dc = $&reference3
alter vreferencesh dc = $&referencesh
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
alter vhold16 dc = $&hold16
alter vhold17 dc = $&hold17
alter vhold18 dc = $&hold18
alter vhold19 dc = $&hold19
alter vhold20 dc = $&hold20
alter vhold21 dc = $&hold21
echo "tran_cm_v = $&tran_cm"
op
let out_cm = (v(lp) + v(ln))/2
echo "op_cm_v = $&out_cm"
let celsius = v(celsius)

* TOP PLATE AND GAIN
* Each run gives one charge balance of the top plates, differential:
* i/(j w) = Ctop vx - Cs vbs - Cf vbf, with i zero unless the top plates take the injected current.
* The capacitances are read at 10 MHz. Below a few MHz the folding nodes follow the output and
* multiply the pair's gate-drain capacitance (0.30 pF of Cin + Cp at 100 kHz, 0.134 pF at 1 MHz,
* 0.083 pF at 10 MHz, 0.082 pF at 30 MHz), which the reset outputs of the sample phase do not do.
* The gain is read at 100 kHz, inside the loop's bandwidth.
alter vinjp acmag = 0.5
alter vinjn acmag = 0.5
alter vinjn acphase = 180
ac dec 1 1e5 1e7
let xa = v(xdut.xp) - v(xdut.xn)
let sa = v(xdut.xsc.bsp) - v(xdut.xsc.bsn)
let fa = v(xdut.xsc.bfp) - v(xdut.xsc.bfn)
alter vinjp acmag = 0
alter vinjn acmag = 0
alter ibottomp acmag = 1u
alter ibottomn acmag = 1u
alter ibottomn acphase = 180
ac dec 1 1e5 1e7
let xb = v(xdut.xp) - v(xdut.xn)
let sb = v(xdut.xsc.bsp) - v(xdut.xsc.bsn)
let fb = v(xdut.xsc.bfp) - v(xdut.xsc.bfn)
alter ibottomp acmag = 0
alter ibottomn acmag = 0
alter itopp acmag = 1u
alter itopn acmag = 1u
alter itopn acphase = 180
ac dec 1 1e5 1e7
let xc = v(xdut.xp) - v(xdut.xn)
let sc = v(xdut.xsc.bsp) - v(xdut.xsc.bsn)
let fc = v(xdut.xsc.bfp) - v(xdut.xsc.bfn)
let outc = v(lp) - v(ln)
let qc = 2e-6/j(2*pi*frequency)
alter itopp acmag = 0
alter itopn acmag = 0

* Cramer's rule on the three balances, unknowns Ctop, Cs and Cf
let det = ac1.xa*(ac2.sb*fc - ac2.fb*sc) - ac1.sa*(ac2.xb*fc - ac2.fb*xc) + ac1.fa*(ac2.xb*sc - ac2.sb*xc)
let ctops = real(qc*(ac1.sa*ac2.fb - ac1.fa*ac2.sb)/det)
let css = real(qc*(ac1.xa*ac2.fb - ac1.fa*ac2.xb)/det)
let cfs = real(qc*(ac1.sa*ac2.xb - ac1.xa*ac2.sb)/det)
let ctop = ctops[2]
let cs = css[2]
let cf = cfs[2]
let sampling = cs + cf
let parasitic = ctop - sampling
let beta = cf/ctop
* A sampled differential input vin leaves (Cs + Cf) vin on the top plates, so the gain is the output per
* unit of that charge times Cs + Cf.
let transfers = mag(outc/qc)
let gain = transfers[0]*sampling
let ktc_v2 = 2*1.380649e-23*(op1.celsius + 273.15)*ctop/sampling^2
let ktc_uv = sqrt(ktc_v2)*1e6
let sampling_pf = sampling*1e12
let parasitic_pf = parasitic*1e12
let cs_pf = cs*1e12
let cf_pf = cf*1e12
echo "cs_pf = $&cs_pf"
echo "cf_pf = $&cf_pf"
echo "sampling_pf = $&sampling_pf"
echo "parasitic_pf = $&parasitic_pf"
echo "beta = $&beta"
echo "gain = $&gain"
echo "ktc_uv = $&ktc_uv"

* AMPLIFY NOISE
* The flicker and thermal bands are integrated by two runs, since meas does not read .noise. Both are
* referred to the input through the gain. The three ac runs above take plot numbers, so the noise plots
* are noise3 to noise6.
alter vinjp acmag = 0.5
alter vinjn acmag = 0.5
noise v(lp, ln) vinjp dec 20 1e3 1e6
let low_v2 = (onoise_total/ac3.gain)^2
let low_uv = sqrt(low_v2)*1e6
echo "flicker_band_uv = $&low_uv"
noise v(lp, ln) vinjp dec 20 1e6 1e10
let high_v2 = (onoise_total/ac3.gain)^2
let high_uv = sqrt(high_v2)*1e6
echo "thermal_band_uv = $&high_uv"
let amplify_uv = sqrt(noise4.low_v2 + high_v2)*1e6
let total_uv = sqrt(ac3.ktc_v2 + noise4.low_v2 + high_v2)*1e6
echo "amplify_uv = $&amplify_uv"
echo "total_uv = $&total_uv"

* CURVES
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata stage_noise_flicker.dat noise3.onoise_spectrum
wrdata stage_noise_thermal.dat noise5.onoise_spectrum
.endc
.end
