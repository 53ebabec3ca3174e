* GAUQ startup bench: squared phases valid after enable
* ----------------------------------------------------------------------------
* startup.sp  Supply ramp, then EN, then the first run of valid cycles
* ----------------------------------------------------------------------------

.include cells/gauq.spice

.param code = 0

* ---- Supplies ---------------------------------------------------------------
* VDD ramps in 0.5 us through 2 Ohm. EN follows 1 us after VDD is up.
vsup    vsup   0      pwl(0 0 0.5u {vdd})
rsup    vsup   vdd    2
cdec    vdd    0      200p
vio     vio    0      pwl(0 0 0.5u {vdd})

* ---- EN and CODE through standard cells --------------------------------------
ven     enr    0      pwl(0 0 1.5u 0 1.52u {vdd})
xben    en     enr    vio    0      sg13g2_buf_1
vc4     c4r    0      pwl(0 0 0.5u {vdd*(floor(code/16) - 2*floor(code/32))})
vc3     c3r    0      pwl(0 0 0.5u {vdd*(floor(code/8)  - 2*floor(code/16))})
vc2     c2r    0      pwl(0 0 0.5u {vdd*(floor(code/4)  - 2*floor(code/8))})
vc1     c1r    0      pwl(0 0 0.5u {vdd*(floor(code/2)  - 2*floor(code/4))})
vc0     c0r    0      pwl(0 0 0.5u {vdd*(code           - 2*floor(code/2))})
xb4     c4     c4r    vio    0      sg13g2_buf_1
xb3     c3     c3r    vio    0      sg13g2_buf_1
xb2     c2     c2r    vio    0      sg13g2_buf_1
xb1     c1     c1r    vio    0      sg13g2_buf_1
xb0     c0     c0r    vio    0      sg13g2_buf_1

* ---- Macro and phase loads ----------------------------------------------------
xdut    vdd 0 en c4 c3 c2 c1 c0 ph0 ph90 ph180 ph270 gauq
xl0     l0     ph0    vio    0      sg13g2_inv_1
xl90    l90    ph90   vio    0      sg13g2_inv_1
xl180   l180   ph180  vio    0      sg13g2_inv_1
xl270   l270   ph270  vio    0      sg13g2_inv_1
xw0     ph0    0      cparasitic c=20f
xw90    ph90   0      cparasitic c=20f
xw180   ph180  0      cparasitic c=20f
xw270   ph270  0      cparasitic c=20f

.control
set num_threads=1
option method=gear reltol=1e-3 gmin=1e-10 rshunt=1e10
save v(en) v(ph0) v(ph90) v(ph180) v(ph270)
* The run ends 20 us after EN, at the limit, so a later start gives no figure.
tran 2n 21.5u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(en) v(ph0) v(ph90) v(ph180) v(ph270)
.endc
.end
