* squarer bench: delay, hysteresis, offset, duty, current, reference settling
* ----------------------------------------------------------------------------
* squarer.sp  Squarer transient bench at one corner
* ----------------------------------------------------------------------------


* ---- Stimulus settings --------------------------------------------------------
* IN swings about the real VREF of iref and tdac at the corner. Run 1 uses
* these values and the control block changes them for runs 2 and 3.
.param code    = 16
.param inamp   = 0.06
.param fin     = 2.1e6
.param ton     = 1u
.param phase   = 0
.param enstart = 0
.csparam vdd    = {vdd}
.csparam inamp  = {inamp}

* ---- Supplies and bias ------------------------------------------------------
* The bias blocks run from their own supply, so the squarer's current is read
* alone from vsq.
.include benches/bias_harness.inc
vsq     vsq    0     {vdd}

* ---- Input through 10 kOhm, about VREF --------------------------------------
vsrc    src    vref  sin(0 {inamp} {fin} 0 0 {phase})
rsrc    src    in    10k

* ---- Enable through a standard cell -------------------------------------------
vensq   ensqr  0     pulse({enstart*vdd} {vdd} {ton} 2n 2n 1 2)
xensq   ensq   ensqr vsq   0     sg13g2_buf_1

* ---- Device and loads -----------------------------------------------------------
xdut    in     ensq  vbc   out   outb  vsq   0     squarer
xlo     outn   out   vsq   0     sg13g2_inv_1
xlob    outbn  outb  vsq   0     sg13g2_inv_1
xwo     out    0     cparasitic c=20f
xwob    outb   0     cparasitic c=20f

.control
set num_threads=1
option method=gear reltol=1e-4
let vmid = vdd/2

* ---- Run 1: enable at 1 us, 2.1 MHz ---------------------------------------------
* The comparator sees the buffer output against the reference, so the
* reference error and its settling are read against the buffer output.
save v(in) v(vref) v(out) v(outb) v(xdut.ref) v(xdut.buf) i(vsq)
tran 0.5n 7.5u 0 1n
let tper = 1/2.1e6
let isup = -i(vsq)
let t0 = 7.5u - 2*tper
let inmean = mean(v(vref))
echo "vref_v = $&inmean"
meas tran ioff avg isup from=0.5u to=1u
meas tran ion avg isup from=6.5u to=7.5u
meas tran hi1 avg v(out) from=$&t0 to=7.5u
meas tran hib1 avg v(outb) from=$&t0 to=7.5u
let err = v(xdut.ref) - v(xdut.buf)
let drift = v(xdut.buf) - v(in)
meas tran referr avg err from=$&t0 to=7.5u
meas tran bufoff avg drift from=$&t0 to=7.5u
let duty1 = 100*hi1/vdd
let dutyb1 = 100*hib1/vdd
let onua1 = 1e6*ion
let offna = 1e9*ioff
let refmv = 1e3*referr
let bufmv = 1e3*bufoff
let swmv = 1e3*inamp*sin(pi*(0.5 - hi1/vdd))

* Reference error in one-period windows, stepped by a quarter period
let settle = -1
let tw = 1u
while tw < 7.5u - tper
  let tw2 = tw + tper
  meas tran ew avg err from=$&tw to=$&tw2
  if abs(ew) > 2m
    let settle = tw2 - 1u
  end
  let tw = tw + tper/4
end
let settleus = 1e6*settle
echo "duty_pct = $&duty1"
echo "dutyb_pct = $&dutyb1"
echo "supply_ua = $&onua1"
echo "off_current_na = $&offna"
echo "settle_us = $&settleus"
echo "ref_error_mv = $&refmv"
echo "buffer_offset_mv = $&bufmv"
echo "switch_error_mv = $&swmv"

* ---- Run 2: EN high from the start, 7.8 MHz -------------------------------------
* The reference starts at the operating point of IN, and its decay towards the
* ripple's own mean (1 mV at 0.5 us) was read as skew in the second cut. The
* sine therefore starts 2.3 degrees early, where that start-up error is zero
* for a 0.5 us low-pass, and the window opens after seven periods.
alterparam fin = 7.8e6
alterparam enstart = 1
alterparam phase = -2.3
reset
save v(src) v(in) v(vref) v(out) v(outb) i(vsq)
tran 0.05n 1.75u 0 0.1n
let inmean = mean(v(vref))
rusage everything
let tper2 = 1/7.8e6
let isup = -i(vsq)
let t0 = 7.25*tper2
let t1 = 13.25*tper2
meas tran ion2 avg isup from=$&t0 to=$&t1
meas tran hi2 avg v(out) from=$&t0 to=$&t1
meas tran hib2 avg v(outb) from=$&t0 to=$&t1
meas tran tdr trig v(in) val=$&inmean rise=1 td=$&t0 targ v(out) val=$&vmid rise=1 td=$&t0
meas tran tdf trig v(in) val=$&inmean fall=1 td=$&t0 targ v(out) val=$&vmid fall=1 td=$&t0
meas tran tlag trig v(src) val=$&inmean rise=1 td=$&t0 targ v(in) val=$&inmean rise=1 td=$&t0
let duty2 = 100*hi2/vdd
let dutyb2 = 100*hib2/vdd
let onua2 = 1e6*ion2
let delr = 1e9*tdr
let delf = 1e9*tdf
let skew = 1e9*abs(tdr - tdf)
let cinff = 1e15*tlag/10k
echo "delay_ns = $&delr"
echo "delay_ns = $&delf"
echo "delay_skew_ns = $&skew"
echo "duty_pct = $&duty2"
echo "dutyb_pct = $&dutyb2"
echo "supply_ua = $&onua2"
echo "in_cap_ff = $&cinff"

* ---- Run 3: 150 kHz for hysteresis and comparator offset -------------------------
* The low-pass follows a slow input, so the comparator input (buffer output
* against ref) sweeps at about 0.025 mV/ns and the output delay adds little
* to the trip points. Both trips are taken in the second period. The buffer's
* own offset reaches buf and ref alike, so the offset read here is the whole
* offset referred to IN.
alterparam fin = 1.5e5
alterparam phase = 0
reset
save v(out) v(xdut.buf) v(xdut.ref)
tran 5n 10.5u 0 10n
let tper3 = 1/1.5e5
let ta = tper3/2
let dif = v(xdut.buf) - v(xdut.ref)
meas tran trup when v(out)=$&vmid rise=1 td=$&ta
meas tran dup find dif when v(out)=$&vmid rise=1 td=$&ta
meas tran ddn find dif when v(out)=$&vmid fall=1 td=$&trup
let hystmv = 1e3*(dup - ddn)
let offsetmv = 1e3*(dup + ddn)/2
echo "hysteresis_mv = $&hystmv"
echo "trip_offset_mv = $&offsetmv"

.endc
.end
