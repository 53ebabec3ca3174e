* GAUQ ddcc_loop bench: phase margin and bandwidth of the replica loop
* ----------------------------------------------------------------------------
* ddcc_loop.sp  Replica-loop gain of one conveyor biased for one code
* ----------------------------------------------------------------------------


* The conveyor sits as ddcc4 of the integrator: its X drives a matched
* conveyor held at VREF, and Y1 = Y2 = VREF. The signal enters at Y3, whose
* pair also carries the feedback from YF. With both inputs of one pair, the
* transfer H = YF/Y3 is T/(1 + T), so the loop gain is T = H/(1 - H).
.param code = 16

.include benches/bias_harness.inc

* ---- Conveyor and its load --------------------------------------------------
* Y3 follows VREF at DC through 10 kOhm and takes the AC signal.
vac     yac    vref   dc 0 ac 1
ry3     yac    y3     10k
xdut    vref   vref   y3     x      vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xload   vref   vref   vref   x      vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc

* ---- Wire loads -------------------------------------------------------------
xwx     x        0    cparasitic c=5f
xwg     xdut.g   0    cparasitic c=3f
xwyf    xdut.yf  0    cparasitic c=2f
xwd     xdut.d   0    cparasitic c=3f
xwna    xdut.na  0    cparasitic c=2f
xwnb    xdut.nb  0    cparasitic c=2f

.control
set num_threads=1
option rshunt=1e12
ac dec 40 100k 5g
let h = v(xdut.yf)/v(y3)
let loop = h/(1 - h)
let loopmag = abs(loop)
let loopdeg = 180/pi*cph(loop)
meas ac fu when loopmag=1 fall=1
meas ac phase_at_fu find loopdeg when loopmag=1 fall=1
let phase_margin_deg = 180 + phase_at_fu
let fu_mhz = fu/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "fu_mhz = $&fu_mhz"
.endc
.end
