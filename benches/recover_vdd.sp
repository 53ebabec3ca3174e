* GAUQ recover_vdd bench: squared phases valid after a slow supply ramp
* ----------------------------------------------------------------------------
* recover_vdd.sp  VDD ramps over 100 us with EN tied high, at {code}
* ----------------------------------------------------------------------------

.include cells/gauq.spice

.param code = 16

* ---- Supplies ---------------------------------------------------------------
* The drivers ramp with the macro, so EN and the code bits follow VDD.
vsup    vsup   0      pwl(0 0 100u {vdd})
rsup    vsup   vdd    2
cdec    vdd    0      200p
vio     vio    0      pwl(0 0 100u {vdd})

* ---- EN and CODE levels -----------------------------------------------------
ven     enr    0      pwl(0 0 100u {vdd})
vc4     c4r    0      pwl(0 0 100u {vdd*(floor(code/16) - 2*floor(code/32))})
vc3     c3r    0      pwl(0 0 100u {vdd*(floor(code/8)  - 2*floor(code/16))})
vc2     c2r    0      pwl(0 0 100u {vdd*(floor(code/4)  - 2*floor(code/8))})
vc1     c1r    0      pwl(0 0 100u {vdd*(floor(code/2)  - 2*floor(code/4))})
vc0     c0r    0      pwl(0 0 100u {vdd*(code           - 2*floor(code/2))})

* ---- Event marker at the end of the ramp, not connected to the macro --------
vmark   mark   0      pwl(0 0 100u 0 100.02u {vdd})

.include benches/macro_loads.inc

.control
set num_threads=1
option method=gear reltol=1e-3 gmin=1e-10
save v(mark) v(ph0) v(ph90) v(ph180) v(ph270)
* The run ends 20 us after the ramp, at the limit.
tran 2n 120.5u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata recover_vdd.dat v(mark) v(ph0) v(ph90) v(ph180) v(ph270)
.endc
.end
