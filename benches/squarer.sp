* squarer bench: duty loop settling and stability, delay, skew, duty, current
* ----------------------------------------------------------------------------
* squarer.sp  Squarer pair transient bench at one corner
* ----------------------------------------------------------------------------

* ---- Stimulus settings --------------------------------------------------------
* Run 1 drives code 0 at 1.1 MHz, the lowest running frequency, with the
* amplitude of I at code 0, which follows absolute temperature (41 mV at
* -40 C). Run 2 changes these for the delays at 7.8 MHz.
.param full    = 1
.param code    = 0
.param ampk    = {0.041/233.15}
.param fin     = 1.1e6
.param ton     = 1u
.param enstart = 0
.param tstep   = 8.181818u
.param hamp    = 0.003
.csparam vdd    = {vdd}
.csparam full   = {full}
.csparam ampk   = {ampk}
.csparam ton    = {ton}
.csparam tstep  = {tstep}

* ---- Supplies and bias ------------------------------------------------------
* The bias blocks run from their own supply, so the squarers' current is read
* alone from vsq.
.include benches/bias_harness.inc
vsq     vsq    0     {vdd}

* ---- Input through 10 kOhm, about VREF --------------------------------------
* From tstep a second harmonic in cosine phase lifts IN by hamp at both
* crossings. It moves the duty as a trip offset would and leaves the mean
* alone, so it steps the duty loop.
bsrc    src    vh2   v = {ampk}*(temper + 273.15)*sin(2*pi*{fin}*time)
bh2     vh2    vref  v = {hamp}*u(time - {tstep})*cos(4*pi*{fin}*(time - {tstep}))
rsrc    src    in    10k

* ---- Enable through a standard cell -------------------------------------------
vensq   ensqr  0     pulse({enstart*vdd} {vdd} {ton} 2n 2n 1 2)
xensq   ensq   ensqr vsq   0     sg13g2_buf_1

* ---- Devices and loads ----------------------------------------------------------
* Two squarers on one input, so the I-to-Q skew is read under mismatch.
xsqi    in     vref   vref  ensq  vbc   tb t0 t1 t2 t3 t4 outi outbi vsq 0 squarer
xsqq    in     vref   vref  ensq  vbc   tb t0 t1 t2 t3 t4 outq outbq vsq 0 squarer
xloi    outin  outi  vsq   0     sg13g2_inv_1
xlobi   outbin outbi vsq   0     sg13g2_inv_1
xloq    outqn  outq  vsq   0     sg13g2_inv_1
xlobq   outbqn outbq vsq   0     sg13g2_inv_1
xwoi    outi   0     cparasitic c=20f
xwobi   outbi  0     cparasitic c=20f
xwoq    outq   0     cparasitic c=20f
xwobq   outbq  0     cparasitic c=20f

.control
set num_threads=1
option method=gear reltol=1e-4
let vmid = vdd/2
let inamp = ampk*($temp + 273.15)
let tper = 1/1.1e6
let tstop = tstep + 6*tper

* ---- Run 1: enable at 1 us, 1.1 MHz, duty step at nine periods ----------------
* The trip error of each period is read from its duty, as the input level at
* which a sine of amplitude inamp gives that duty. Mismatch samples set full
* to 0 and run only run 2, whose figures they judge.
if full > 0.5
save v(outi) v(outq) v(xsqi.ga) v(xsqi.gb) i(vsq)
tran 4n $&tstop 0 4n
let isup = -i(vsq)
meas tran ioff avg isup from=0.5u to=1u
let t0 = tstep - 2*tper
meas tran ion avg isup from=$&t0 to=$&tstep
let offna = 1e9*ioff
let onua = 1e6*ion
echo "supply_ua = $&onua"
echo "off_current_na = $&offna"

* Trip error in one-period windows, stepped by a quarter period. A loop
* already within 0.9 mV in the first window is given one period.
let settle = tper
let tw = ton
while tw < tstep - tper
  let tw2 = tw + tper
  meas tran hw avg v(outi) from=$&tw to=$&tw2
  let tripw = inamp*sin(pi*(hw/vdd - 0.5))
  if abs(tripw) > 0.9m
    let settle = tw2 - ton
  end
  let tw = tw + tper/4
end
let settleus = 1e6*settle
echo "settle_us = $&settleus"

* Step response of the trim (ga - gb), averaged over whole periods. Its peak
* against its final change gives the overshoot, and a second-order loop with
* that overshoot gives the phase margin. No overshoot is printed as 76 deg.
let trim = v(xsqi.ga) - v(xsqi.gb)
meas tran trim0 avg trim from=$&t0 to=$&tstep
let t3 = tstop - 2*tper
meas tran trim3 avg trim from=$&t3 to=$&tstop
let tfinal = trim3 - trim0
let tpeak = 0
let tw = tstep
while tw < tstop - tper
  let tw2 = tw + tper
  meas tran trimw avg trim from=$&tw to=$&tw2
  let rel = (trimw - trim0)/tfinal
  if rel > tpeak
    let tpeak = rel
  end
  let tw = tw + tper/4
end
let overshoot = tpeak - 1
let pmdeg = 76
if overshoot > 0.005
  let lnos = ln(overshoot)
  let zeta = -lnos/sqrt(pi*pi + lnos*lnos)
  let pmdeg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta*zeta))
end
let ospct = 100*overshoot
let trimmv = 1e3*tfinal
echo "trim_step_mv = $&trimmv"
echo "trim_overshoot_pct = $&ospct"
echo "trim_phase_margin_deg = $&pmdeg"
end

* ---- Run 2: EN high from the start, 7.8 MHz, code 31 ----------------------------
* The operating point leaves the trim at the comparator's own offset, so the
* loop starts near its final state. Duty, trip error and supply are read over
* four periods after eight, and the delays in the third of them. Mismatch
* samples read them after six periods to save time, where tt has settled.
* Each output edge is searched from a quarter period before its input
* crossing. Both squarers load IN, so the input capacitance is half the lag's.
alterparam code = 31
alterparam fin = 7.8e6
alterparam ampk = 2e-4
alterparam enstart = 1
alterparam tstep = 1
reset
let tstop2 = 12.3/7.8e6
if full < 0.5
  let tstop2 = 10.3/7.8e6
end
save v(src) v(in) v(vref) v(outi) v(outq) i(vsq)
tran 0.2n $&tstop2 0 0.2n
let inmean = mean(v(vref))
let tper2 = 1/7.8e6
let nskip = 8
if full < 0.5
  let nskip = 6
end
let t0 = nskip*tper2
let t1 = (nskip + 4)*tper2
let isup2 = -i(vsq)
meas tran ion2 avg isup2 from=$&t0 to=$&t1
let onua2 = 1e6*ion2
echo "supply_top_ua = $&onua2"
meas tran hi2 avg v(outi) from=$&t0 to=$&t1
meas tran hq2 avg v(outq) from=$&t0 to=$&t1
let dutyi = 100*hi2/vdd
let dutyq = 100*hq2/vdd
let derri = dutyi - 50
let derrq = dutyq - 50
let inamp2 = 2e-4*($temp + 273.15)
let tripi = 1e3*inamp2*sin(pi*(hi2/vdd - 0.5))
let tripq = 1e3*inamp2*sin(pi*(hq2/vdd - 0.5))
* A mismatch statistic takes one value a sample, so the I squarer's
* figures carry the row names and the Q squarer's are printed beside them.
echo "duty_pct = $&dutyi"
echo "duty_q_pct = $&dutyq"
echo "duty_error_pct = $&derri"
echo "duty_error_q_pct = $&derrq"
echo "trip_offset_mv = $&tripi"
echo "trip_offset_q_mv = $&tripq"

let t2 = (nskip + 2.25)*tper2
meas tran tinr when v(in)=$&inmean rise=1 td=$&t2
meas tran tinf when v(in)=$&inmean fall=1 td=$&tinr
let tear = tinr - tper2/4
let teaf = tinf - tper2/4
meas tran tori when v(outi)=$&vmid rise=1 td=$&tear
meas tran tofi when v(outi)=$&vmid fall=1 td=$&teaf
meas tran torq when v(outq)=$&vmid rise=1 td=$&tear
meas tran tofq when v(outq)=$&vmid fall=1 td=$&teaf
let delayi = 1e9*((tori - tinr) + (tofi - tinf))/2
let delayq = 1e9*((torq - tinr) + (tofq - tinf))/2
meas tran tlag trig v(src) val=$&inmean rise=1 td=$&t2 targ v(in) val=$&inmean rise=1 td=$&t2
let skew = abs(delayi - delayq)
let cinff = 1e15*tlag/10k/2
echo "delay_ns = $&delayi"
echo "delay_ns = $&delayq"
echo "iq_skew_ns = $&skew"
echo "in_cap_ff = $&cinff"

.endc
.end
