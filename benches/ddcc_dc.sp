* GAUQ ddcc_dc bench: conveyor headroom over the input range
* ----------------------------------------------------------------------------
* ddcc_dc.sp  DC sweep of one conveyor over the signal range
* ----------------------------------------------------------------------------


* The conveyor sits as ddcc4 of the integrator, Y1 = Y2 = Y3 = VREF + VIN,
* with its X into a matched conveyor held at VREF. VIN spans the largest
* amplitude seen at the corners with margin (+/- 100 mV). Each figure is the
* worst over the sweep.
.param code = 16

.include benches/bias_harness.inc

* ---- Conveyor and its load --------------------------------------------------
vin     yin    vref   dc 0
xdut    yin    yin    yin    x      vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xload   vref   vref   vref   x      vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xwx     x      0      cparasitic c=5f

.control
set num_threads=1
option rshunt=1e12
dc vin -0.1 0.1 0.005
let track = (v(xdut.yf) - v(yin))*1e3
let folda = vecmin(v(xdut.na))*1e3
let foldb = vecmin(v(xdut.nb))*1e3
let mirror = vecmin(v(vdd) - v(xdut.pb))*1e3
let headroom = vecmin(v(xdut.pb) - v(xdut.g))*1e3
let sink = vecmin(v(x))*1e3
let zmargin = vecmin(v(xload.d) - v(x))*1e3
let track_err_mv = vecmax(track) - vecmin(track)
let offset_mv = mean(track)
echo "track_err_mv = $&track_err_mv"
echo "offset_mv = $&offset_mv"
echo "fold_min_mv = $&folda"
echo "fold_min_mv = $&foldb"
echo "mirror_margin_mv = $&mirror"
echo "g_headroom_mv = $&headroom"
echo "sink_margin_mv = $&sink"
echo "follower_vds_mv = $&zmargin"
.endc
.end
