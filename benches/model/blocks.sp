* GAUQ model blocks: section responses and follower pair sweeps at one code
* ----------------------------------------------------------------------------
* blocks.sp  Block runs that give the real-number model its parameters
* ----------------------------------------------------------------------------
* run_model.sh puts the corner's header, its cell netlists and the bias
* harness ahead of this deck.

* ---- Bench reference -----------------------------------------------------------
* The bench's sources return to a buffered copy of VREF, because the pair
* currents would otherwise flow into the resistor string that makes VREF.
evref   vrefc  0      vref   0      1

* ---- All-pass section, driven at I ------------------------------------------
* The section's own response is read as ratios of node voltages, so the
* ideal drive at I sets no impedance of its own. Q carries ddcc4 with its
* partner and the Q squarer, as in the loop. The squarers are held disabled:
* with EN high their duty loops rest at mid-rail, where the operating point
* of this deck failed, and their input gates are a small part of the load.
vapi    iap    vrefc  dc 0 ac 1
xap     iap qap vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 allpass
xaq4    qap    qap    qap    jaq    vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xaq5    vref   vref   vref   jaq    vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xasq    qap    vref   vref   0      vbc    tb t0 t1 t2 t3 t4 aph90 aph270 vdd 0 squarer
xal90   al90   aph90  vio    0      sg13g2_inv_1
xal270  al270  aph270 vio    0      sg13g2_inv_1
xawq    qap    0      cparasitic c=15f
xaw90   aph90  0      cparasitic c=20f
xaw270  aph270 0      cparasitic c=20f

* ---- Integrator, driven at Q ---------------------------------------------------
* I carries the all-pass input and the I squarer. A 1 kH choke to VREF sets
* its operating point and is open in the band. Its resonance with C2, near
* 6 kHz, lies far below the band and beyond the section runs' length.
vinq    qin    vrefc  dc 0 ac 0
xin4    qin    qin    qin    jin    vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xin5    vref   vref   vref   jin    iin    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xinc2   ic2    0      cap_cmim w=21u   l=21u
xinrz   iin    ic2    0      rppd w=1u l=6.7u
lindc   iin    vrefc  1000
xinap   iin qinap vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 allpass
xinsq   iin    qinap  vref   0      vbc    tb t0 t1 t2 t3 t4 iph0 iph180 vdd 0 squarer
xinl0   inl0   iph0   vio    0      sg13g2_inv_1
xinl180 inl180 iph180 vio    0      sg13g2_inv_1
xinwi   iin    0      cparasitic c=15f
xinwq   qinap  0      cparasitic c=15f
xinwj   jin    0      cparasitic c=5f
xinw0   iph0   0      cparasitic c=20f
xinw180 iph180 0      cparasitic c=20f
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

* ---- Follower pairs for the DC sweeps --------------------------------------------
* The all-pass pair (ddcc2 into ddcc3) with VC held at VREF, and the
* integrator pair (ddcc4 into ddcc5) with I held at VREF. Each holding source
* carries the pair's Z current.
vsweep  vsw    vrefc  dc 0
xpap    vsw qpap vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 allpass
vholdvc xpap.vc vrefc dc 0
xpi4    vsw    vsw    vsw    jpi    vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xpi5    vref   vref   vref   jpi    ipi    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
vholdi  ipi    vrefc  dc 0

.control
set num_threads=1
option gmin=1e-10 rshunt=1e12
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"

* ---- Section responses ------------------------------------------------------------
set wr_singlescale
set wr_vecnames
ac dec 20 200k 50meg
let vc_re = real(v(xap.vc)/v(iap))
let vc_im = imag(v(xap.vc)/v(iap))
let q_re  = real(v(qap)/v(iap))
let q_im  = imag(v(qap)/v(iap))
wrdata allpass_ac.dat vc_re vc_im q_re q_im
alter vapi acmag=0
alter vinq acmag=1
ac dec 20 200k 50meg
let i_re = real(v(iin)/v(qin))
let i_im = imag(v(iin)/v(qin))
wrdata integrator_ac.dat i_re i_im

* ---- Pair sweeps -------------------------------------------------------------------
dc vsweep -0.2 0.2 0.005
let z1 = i(vholdvc)
let z2 = i(vholdi)
wrdata pairs_dc.dat z1 z2
.endc
.end
