* GAUQ recover_code bench: squared phases valid again after a code change
* ----------------------------------------------------------------------------
* recover_code.sp  Start at {code}, step to 31 - {code} while running
* ----------------------------------------------------------------------------

.include cells/gauq.spice

.param code = 0
.param tstep_code = 12u

* ---- Supplies ---------------------------------------------------------------
* VDD is up at the operating point, with EN low.
vsup    vsup   0      {vdd}
rsup    vsup   vdd    2
cdec    vdd    0      200p
vio     vio    0      {vdd}

* ---- EN and CODE levels -----------------------------------------------------
* Every bit flips at once, 12 us after EN, when the phases have been valid
* for a few microseconds at every corner.
ven     enr    0      pwl(0 0 1.5u 0 1.52u {vdd})
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8)  - 2*floor(code/16)}
.param b2 = {floor(code/4)  - 2*floor(code/8)}
.param b1 = {floor(code/2)  - 2*floor(code/4)}
.param b0 = {code           - 2*floor(code/2)}
vc4     c4r    0      pwl(0 {vdd*b4} {tstep_code} {vdd*b4} {tstep_code+20n} {vdd*(1-b4)})
vc3     c3r    0      pwl(0 {vdd*b3} {tstep_code} {vdd*b3} {tstep_code+20n} {vdd*(1-b3)})
vc2     c2r    0      pwl(0 {vdd*b2} {tstep_code} {vdd*b2} {tstep_code+20n} {vdd*(1-b2)})
vc1     c1r    0      pwl(0 {vdd*b1} {tstep_code} {vdd*b1} {tstep_code+20n} {vdd*(1-b1)})
vc0     c0r    0      pwl(0 {vdd*b0} {tstep_code} {vdd*b0} {tstep_code+20n} {vdd*(1-b0)})

* ---- Event marker for the measurement, not connected to the macro -----------
vmark   mark   0      pwl(0 0 {tstep_code} 0 {tstep_code+20n} {vdd})

.include benches/macro_loads.inc

.control
set num_threads=1
option method=gear reltol=1e-3 gmin=1e-10
save v(mark) v(ph0) v(ph90) v(ph180) v(ph270)
* The run ends 20 us after the step, at the limit.
tran 2n 32.5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata recover_code.dat v(mark) v(ph0) v(ph90) v(ph180) v(ph270)
.endc
.end
