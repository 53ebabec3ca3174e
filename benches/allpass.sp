* GAUQ allpass bench: frequency at which Q lags I by 90 degrees, supply rejection there
* ----------------------------------------------------------------------------
* allpass.sp  All-pass section alone, driven and loaded as in the loop
* ----------------------------------------------------------------------------

.include cells/iref.spice
.include cells/tdac.spice
.include cells/squarer.spice

.param code = 31

.include benches/bias_harness.inc

* ---- Drive at I -------------------------------------------------------------
* A copy of the integrator (ddcc4 and ddcc5 with C2 and its series rppd)
* drives I from its Z output. The rhigh to VREF holds I at VREF for the
* operating point and equals the reactance of C2 at 6 MHz.
vac     vin    vref   dc 0 ac 1
xdrv4   vin    vin    vin    jd     vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xdrv5   vref   vref   vref   jd     i      vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xc2     ic2    0      cap_cmim w=21u   l=21u
xrz     i      ic2    0      rppd w=1u l=6.7u
xrdc    i      vref   0      rhigh w=0.5u l=14.8u
xwi     i      0      cparasitic c=15f

* ---- Section ----------------------------------------------------------------
xdut    i q vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 allpass

* ---- Load at Q --------------------------------------------------------------
* ddcc4 of the integrator with its partner ddcc5, and the Q squarer with its
* phase loads. The partner's Z goes to VDD, so no loop is closed.
xld4    q      q      q      jl     vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xld5    vref   vref   vref   jl     vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xsqq    q      vref   vref   en     vbc    tb t0 t1 t2 t3 t4 ph90 ph270 vdd 0 squarer
xl90    l90    ph90   vio    0      sg13g2_inv_1
xl270   l270   ph270  vio    0      sg13g2_inv_1
xwq     q      0      cparasitic c=15f
xw90    ph90   0      cparasitic c=20f
xw270   ph270  0      cparasitic c=20f

.control
set num_threads=1
option gmin=1e-10 rshunt=1e12
op
let i_offset_mv = (v(i) - v(vref))*1e3
let q_offset_mv = (v(q) - v(vref))*1e3
echo "i_offset_mv = $&i_offset_mv"
echo "q_offset_mv = $&q_offset_mv"
ac dec 200 100k 100meg
let lag = -180/pi*cph(v(q)/v(i))
meas ac f90 when lag=90 rise=1
let f90_mhz = f90/1e6
echo "f90_mhz = $&f90_mhz"

* Supply to Q at f90
alter vac acmag=0
alter vsup acmag=1
ac lin 1 $&f90 $&f90
let supply_db = -db(v(q)/v(vdd))
echo "supply_db = $&supply_db"
.endc
.end
