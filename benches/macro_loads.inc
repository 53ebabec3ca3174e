* ----------------------------------------------------------------------------
* macro_loads.inc  gauq with standard-cell drivers and phase loads
* ----------------------------------------------------------------------------
* The deck supplies vdd and vio and the raw levels enr, c4r to c0r.

* ---- EN and CODE through standard cells --------------------------------------
xben    en     enr    vio    0      sg13g2_buf_1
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
