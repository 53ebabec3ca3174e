* GAUQ model blocks: both sections driven with a large sine
* ----------------------------------------------------------------------------
* sections_tran.sp  Large-signal response of the all-pass and the integrator
* ----------------------------------------------------------------------------
* run_model.sh puts the corner's header, its cell netlists, the bias harness
* and drive.param ahead of this deck. Each drive is a mean and three
* harmonics of fin, whose harmonics rise over the first period from the
* operating point at the mean.

* ---- Bench reference -----------------------------------------------------------
evref   vrefc  0      vref   0      1

* ---- All-pass section, driven at I ------------------------------------------
* Loads as in blocks.sp
bapi    iap    0      v = v(vrefc) + {i_dc} + min(time*{fin}, 1)*(
+ {i_a1}*sin(2*pi*{fin}*time + {i_p1}) + {i_a2}*sin(4*pi*{fin}*time + {i_p2})
+ + {i_a3}*sin(6*pi*{fin}*time + {i_p3}))
xap     iap qap vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 allpass
xaq4    qap    qap    qap    jaq    vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xaq5    vref   vref   vref   jaq    vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xasq    qap    vref   vref   0      vbc    tb t0 t1 t2 t3 t4 aph90 aph270 vdd 0 squarer
xawq    qap    0      cparasitic c=15f

* ---- Integrator, driven at Q ---------------------------------------------------
binq    qin    0      v = v(vrefc) + {q_dc} + min(time*{fin}, 1)*(
+ {q_a1}*sin(2*pi*{fin}*time + {q_p1}) + {q_a2}*sin(4*pi*{fin}*time + {q_p2})
+ + {q_a3}*sin(6*pi*{fin}*time + {q_p3}))
xin4    qin    qin    qin    jin    vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xin5    vref   vref   vref   jin    iin    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xinc2   ic2    0      cap_cmim w=21u   l=21u
xinrz   iin    ic2    0      rppd w=1u l=6.7u
lindc   iin    vrefc  1000
xinap   iin qinap vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 allpass
xinsq   iin    qinap  vref   0      vbc    tb t0 t1 t2 t3 t4 iph0 iph180 vdd 0 squarer
xinwi   iin    0      cparasitic c=15f
xinwq   qinap  0      cparasitic c=15f
xinwj   jin    0      cparasitic c=5f
xinwg4  xin4.G   0    cparasitic c=3f
xinwyf4 xin4.YF  0    cparasitic c=2f
xinwd4  xin4.D   0    cparasitic c=3f
xinwna4 xin4.NA  0    cparasitic c=2f
xinwnb4 xin4.NB  0    cparasitic c=2f
xinwg5  xin5.G   0    cparasitic c=3f
xinwyf5 xin5.YF  0    cparasitic c=2f
xinwd5  xin5.D   0    cparasitic c=3f
xinwna5 xin5.NA  0    cparasitic c=2f
xinwnb5 xin5.NB  0    cparasitic c=2f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vrefc) v(iap) v(qap) v(xap.vc) v(qin) v(iin)

* Six periods, the last four of which are read
let period = 1/fin
let tstep = period/200
let tstop = 6*period
tran $&tstep $&tstop 0 $&tstep
linearize
set wr_singlescale
set wr_vecnames
let i_ap  = v(iap) - v(vrefc)
let vc_ap = v(xap.vc) - v(vrefc)
let q_ap  = v(qap) - v(vrefc)
let q_in  = v(qin) - v(vrefc)
let i_in  = v(iin) - v(vrefc)
wrdata sections_tran.dat i_ap vc_ap q_ap q_in i_in
.endc
.end
