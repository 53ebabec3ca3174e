* ----------------------------------------------------------------------------
* static_harness.inc  Supplies, drivers, loads and kick around gauq
* ----------------------------------------------------------------------------

* ---- Supplies ---------------------------------------------------------------
* The macro's supply comes through 2 Ohm. Drivers and loads have their own.
vsup    vsup   0      {vdd}
rsup    vsup   vdd    2
cdec    vdd    0      200p
vio     vio    0      {vdd}

* ---- EN and CODE through standard cells --------------------------------------
* EN is low at the operating point and rises at ten. The deck sets ten and
* tkick, the start of the kick once the bias has settled.
ven     enr    0      pwl(0 0 {ten} 0 {ten + 2n} {vdd})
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

* ---- Operating point ------------------------------------------------------
* With EN low the bias, the conveyors and both squarers are off, and each duty
* integrator holds no charge on either side, so its trim starts from zero. The
* loops then acquire from EN as they do in the product.

* ---- Kick -------------------------------------------------------------------
* A charge into C2 at EN gives the loop a defined start. It follows absolute
* temperature and rises with the code, from 39 fC at code 0 to 56 fC at
* code 31 (27 C), as the final amplitude of I does. The loop also starts by
* itself while the bias comes up, and the decks run on until it has settled,
* so the kick does not set the measured amplitude.
vkick   kick   0      pulse(0 1 {tkick} 2n 2n 56n 1)
bkick   0      xdut.i i = {(0.7u + 0.3u*code/31)/300.15}*v(kick)*(temper + 273.15)
