* GAUQ ddcc_dc bench: conveyor headroom over the input range
* ----------------------------------------------------------------------------
* ddcc_dc.sp  DC sweep of one conveyor over the signal range
* ----------------------------------------------------------------------------

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The conveyor sits as ddcc4 of the integrator, Y1 = Y2 = Y3 = VREF + VIN,
* with its X into a matched conveyor held at VREF. VIN spans the largest
* amplitude seen at the corners with margin (+/- 100 mV). Each figure is the
* worst over the sweep.
.param code = 16

* ---- Supplies and bias ------------------------------------------------------
vsup    vsup   0      {vdd}
rsup    vsup   vdd    2
vio     vio    0      {vdd}
ven     enr    0      {vdd}
xben    en     enr    vio    0      sg13g2_buf_1
vc4     c4r    0      {vdd*(floor(code/16) - 2*floor(code/32))}
vc3     c3r    0      {vdd*(floor(code/8)  - 2*floor(code/16))}
vc2     c2r    0      {vdd*(floor(code/4)  - 2*floor(code/8))}
vc1     c1r    0      {vdd*(floor(code/2)  - 2*floor(code/4))}
vc0     c0r    0      {vdd*(code           - 2*floor(code/2))}
xb4     c4     c4r    vio    0      sg13g2_buf_1
xb3     c3     c3r    vio    0      sg13g2_buf_1
xb2     c2     c2r    vio    0      sg13g2_buf_1
xb1     c1     c1r    vio    0      sg13g2_buf_1
xb0     c0     c0r    vio    0      sg13g2_buf_1
xiref   en nref vdd 0 iref
xtdac   en c4 c3 c2 c1 c0 nref vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4
+       cb0 cb1 cb2 cb3 cb4 vref vbc vdd 0 tdac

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
