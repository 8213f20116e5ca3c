gazelle-track stage_ota: open-loop gain of the MDAC stage's OTA with its bias and CMFB, in amplify, at 10 Hz, over the held output range
.include spice/gazelle_bias.spice
.include spice/gazelle_clockgen.spice
.include spice/gazelle_bootcell.spice
.include spice/gazelle_ota.spice
.include spice/gazelle_mdac_ota.spice
.include spice/gazelle_cmfb.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 100

* CLOCK
* CLK is held high, the stage's amplify phase. The clock lines start at their amplify levels, since
* dynamic gmin stepping with the clock generator in the deck stalls from zero (ota bench).
Vclk clk 0 {vdd}
.nodeset v(p1)={vdd} v(p1b)=0 v(p1e)={vdd} v(p1eb)=0 v(p2)=0 v(p2b)={vdd}
.nodeset v(p1s)={vdd} v(p1sb)=0 v(p2s)=0 v(p2sb)={vdd} v(p2e)=0 v(p2eb)={vdd}
XCLOCK clk p1 p1b p1e p1eb p2 p2b p1s p1sb p2s p2sb p2e p2eb vdd 0 gazelle_clockgen

* BIAS
* VCMB is the servo's copy of the CMC that balances the sample-and-hold's OTA. Here that OTA sits on its
* own inputs at VX with a bounded servo on its output common mode, as in hold.
XBIAS iref vbnc vbp vbpc vtail vx vcmb shcmc mvbpc mvbnc mvx vdd 0 gazelle_bias
XSH vx vx shp shn shcmc vbp vbpc vbnc vtail vdd 0 gazelle_ota
Csh shp 0 1p
Csh2 shn 0 1p
Rsh shcmc shhold 1meg noisy=0
Bsh shhold 0 V = v(vcm) + 0.8*tanh(100/0.8*((v(shp) + v(shn))/2 - v(vcm)))

* DEVICE UNDER TEST
* The stage's CMFB refreshes in the sample phase and senses in amplify, so its phases are swapped. Its
* sense capacitors of 12 um (0.29 pF) fill the 0.7 pF load budget beside the next stage's 0.25 pF, Cf
* in series and the drains.
Vinp inp mvx DC 0 AC 0.5
Vinn inn mvx DC 0 AC 0.5 180
XOTA inp inn outp outn cmc vbp mvbpc mvbnc vtail vdd 0 gazelle_mdac_ota
XCMFB outp outn cmc vcm vcmb p2s p2sb p1s p1sb vdd 0 gazelle_cmfb sense=12 refresh=12
Cloadp outp 0 0.4p
Cloadn outn 0 0.4p

* COMMON-MODE SERVO
* As in the ota bench: CMC has no DC path in amplify, so a bounded servo on the output common mode holds
* it through 1 Mohm. It reaches CMC only, which a differential signal leaves alone.
Rhold cmc hold 1meg noisy=0
Bhold hold 0 V = v(vcm) + 0.8*tanh(100/0.8*((v(outp) + v(outn))/2 - v(vcm)))

.control
set num_threads=1

* RESULTS, KEPT IN THE CONSTANT PLOT ACROSS RUNS
setplot const
let targets = vector(3)*0
let targets[1] = 0.5
let targets[2] = -0.5
let outs = vector(3)*0
let commons = vector(3)*0
let gains = vector(3)*0
let margins = vector(3)*0
let sources = vector(3)*0
let pcascodes = vector(3)*0
let ncascodes = vector(3)*0
let sinks = vector(3)*0
let tails = vector(3)*0
let balances = vector(3)*0
let group = vector(5)
let input = 0
let out0 = 0
let slope = 0
let index = 0

* OUTPUT SET BY NEWTON STEPS ON THE INPUT
foreach point mid high low
  let input = 0
  let target = targets[index]
  foreach step 1 2 3 4
    let half = input/2
    alter vinp dc = $&half
    let half = -input/2
    alter vinn dc = $&half
    op
    let out0 = v(outp) - v(outn)
    let half = (input + 20e-6)/2
    alter vinp dc = $&half
    let half = -(input + 20e-6)/2
    alter vinn dc = $&half
    op
    let slope = (v(outp) - v(outn) - out0)/20e-6
    let input = input + (target - out0)/slope
    destroy all
  end
  let half = input/2
  alter vinp dc = $&half
  let half = -input/2
  alter vinn dc = $&half
  op
  let outs[index] = v(outp) - v(outn)
  let commons[index] = ((v(outp) + v(outn))/2 - v(vcm))*1e3
  let balances[index] = (v(cmc) - v(vcmb))*1e3

  * MARGINS, VDS - VDSAT
  let source = vector(2)
  let source[0] = abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8[vdsat])
  let source[1] = abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat])
  let pcascode = vector(2)
  let pcascode[0] = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat])
  let pcascode[1] = abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat])
  let ncascode = vector(2)
  let ncascode[0] = abs(@m.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat])
  let ncascode[1] = abs(@m.xota.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat])
  let sink = vector(2)
  let sink[0] = abs(@m.xota.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat])
  let sink[1] = abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat])
  let tail = abs(@m.xota.xm0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat])
  let sources[index] = vecmin(source)*1e3
  let pcascodes[index] = vecmin(pcascode)*1e3
  let ncascodes[index] = vecmin(ncascode)*1e3
  let sinks[index] = vecmin(sink)*1e3
  let tails[index] = tail*1e3
  let group[0] = sources[index]
  let group[1] = pcascodes[index]
  let group[2] = ncascodes[index]
  let group[3] = sinks[index]
  let group[4] = tails[index]
  let margins[index] = vecmin(group)

  ac lin 1 10 10
  let gains[index] = db(v(outp) - v(outn))
  destroy all
  let index = index + 1
end

* FIGURES
let index = 0
foreach point mid high low
  let value = outs[index]
  echo "out_{$point}_v = $&value"
  let value = commons[index]
  echo "cm_{$point}_mv = $&value"
  let value = gains[index]
  echo "gain_{$point}_db = $&value"
  let value = margins[index]
  echo "margin_{$point}_mv = $&value"
  let index = index + 1
end
let value = vecmin(sources)
echo "margin_source_mv = $&value"
let value = vecmin(pcascodes)
echo "margin_pcascode_mv = $&value"
let value = vecmin(ncascodes)
echo "margin_ncascode_mv = $&value"
let value = vecmin(sinks)
echo "margin_sink_mv = $&value"
let value = vecmin(tails)
echo "margin_tail_mv = $&value"
let value = balances[0]
echo "cmc_balance_mv = $&value"
let gain_db = vecmin(gains)
let margin_mv = vecmin(margins)
echo "margin_mv = $&margin_mv"
echo "gain_db = $&gain_db"
.endc
.end
