* GAUQ recover_en bench: squared phases valid again after EN is pulsed low
* ----------------------------------------------------------------------------
* recover_en.sp  EN low for 1 us while running, at {code}
* ----------------------------------------------------------------------------

.include cells/gauq.spice

.param code = 16

* ---- Supplies ---------------------------------------------------------------
* VDD is up at the operating point, with EN low.
vsup    vsup   0      {vdd}
rsup    vsup   vdd    2
cdec    vdd    0      200p
vio     vio    0      {vdd}

* ---- EN and CODE levels -----------------------------------------------------
* EN rises at 1.5 us, falls at 12 us and rises again at 13 us.
ven     enr    0      pwl(0 0 1.5u 0 1.52u {vdd} 12u {vdd} 12.02u 0 13u 0 13.02u {vdd})
vc4     c4r    0      {vdd*(floor(code/16) - 2*floor(code/32))}
vc3     c3r    0      {vdd*(floor(code/8)  - 2*floor(code/16))}
vc2     c2r    0      {vdd*(floor(code/4)  - 2*floor(code/8))}
vc1     c1r    0      {vdd*(floor(code/2)  - 2*floor(code/4))}
vc0     c0r    0      {vdd*(code           - 2*floor(code/2))}

.include benches/macro_loads.inc

.control
set num_threads=1
option method=gear reltol=1e-3 gmin=1e-10
save v(en) v(ph0) v(ph90) v(ph180) v(ph270)
* The run ends 20 us after EN rises again, at the limit.
tran 2n 33.5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata recover_en.dat v(en) v(ph0) v(ph90) v(ph180) v(ph270)
.endc
.end
