* GAUQ model blocks: squarer delay at one code
* ----------------------------------------------------------------------------
* squarer_delay.sp  Mean delay of one squarer on a sine about VREF
* ----------------------------------------------------------------------------
* run_model.sh puts the corner's header, its cell netlists and the bias
* harness ahead of this deck.

* ---- Stimulus -----------------------------------------------------------------
* A sine of 80 mV peak near the running frequency of the code, through
* 10 kOhm. EN rises after the operating point, which is found with the duty
* loop disabled.
.param fin = {1.4e6 + 0.214e6*code}
.csparam fin = {fin}
.csparam vsupply = {vdd}
bsrc    src    0      v = v(vref) + 0.08*sin(2*pi*{fin}*time)
rsrc    src    in     10k
vensq   ensqr  0      pulse(0 {vdd} 100n 2n 2n 1 2)
xensq   ensq   ensqr  vio    0      sg13g2_buf_1

* ---- Squarer and loads ---------------------------------------------------------
xsq     in     vref   vref   ensq   vbc    tb t0 t1 t2 t3 t4 out outb vdd 0 squarer
xlo     outn   out    vio    0      sg13g2_inv_1
xlob    outbn  outb   vio    0      sg13g2_inv_1
xwo     out    0      cparasitic c=20f
xwob    outb   0      cparasitic c=20f
xwin    in     0      cparasitic c=15f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(in) v(vref) v(out)
let period = 1/fin
let tstop = 100n + 8*period
let tmeas = 100n + 5*period
let tstep = period/400
tran $&tstep $&tstop 0 $&tstep
let vmid = vsupply/2

* The source's own crossings are taken as the input's, because the squarer's
* kickback through the source resistance moves those of IN by nanoseconds.
* Each output edge is searched from a quarter period before its crossing,
* because an untrimmed offset can move an edge ahead of it.
let tin_rise = (floor(tmeas*fin) + 1)/fin
let tin_fall = tin_rise + period/2
let from_rise = tin_rise - period/4
let from_fall = tin_fall - period/4
meas tran tout_rise when v(out)=vmid rise=1 td=$&from_rise
meas tran tout_fall when v(out)=vmid fall=1 td=$&from_fall
let squarer_delay_ns = 1e9*((tout_rise - tin_rise) + (tout_fall - tin_fall))/2
echo "squarer_delay_ns = $&squarer_delay_ns"
.endc
.end
