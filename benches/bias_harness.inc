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

* ---- Bias and code line wire loads ------------------------------------------
* The same estimates as the top level, where the lines run to five conveyors.
xwnref  nref   0      cparasitic c=10f
xwvref  vref   0      cparasitic c=20f
xwbp    vbp    0      cparasitic c=30f
xwbcp   vbcp   0      cparasitic c=30f
xwbn    vbn    0      cparasitic c=30f
xwbcn   vbcn   0      cparasitic c=30f
xwtb    tb     0      cparasitic c=30f
xwt0    t0     0      cparasitic c=30f
xwt1    t1     0      cparasitic c=30f
xwt2    t2     0      cparasitic c=30f
xwt3    t3     0      cparasitic c=30f
xwt4    t4     0      cparasitic c=30f
xwcb0   cb0    0      cparasitic c=20f
xwcb1   cb1    0      cparasitic c=20f
xwcb2   cb2    0      cparasitic c=20f
xwcb3   cb3    0      cparasitic c=20f
xwcb4   cb4    0      cparasitic c=20f
