* ----------------------------------------------------------------------------
* bias_harness.inc  Supply, EN, CODE and bias blocks for one conveyor
* ----------------------------------------------------------------------------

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
