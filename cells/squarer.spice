* ----------------------------------------------------------------------------
* squarer.spice  Mean-referenced comparator with inverter outputs
* ----------------------------------------------------------------------------

.subckt squarer IN EN VBC OUT OUTB VDD VSS

* ---- Enable ----------------------------------------------------------------
xmen_n  enb   EN    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter
xmen_p  enb   EN    VDD   VDD  sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ minimum inverter
xmbp    VBC   enb   vbl   VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ pass to local bias, gates only
xmbu    vbl   EN    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ tails off while disabled

* ---- Input buffer -----------------------------------------------------------
* The comparator takes buf, not IN, against the reference. The buffer's offset
* then reaches both comparator inputs and drops out of the switching point, so
* the buffer is sized for speed only.
xmbt    bs    vbl   VDD   VDD  sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 2 uA
xmb1    bd    IN    bs    bs   sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ gate bootstrapped, 3 fF on IN
xmb2    buf   buf   bs    bs   sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ matches xmb1
xmb3    bd    bd    VSS   VSS  sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ long for loop gain
xmb4    buf   bd    VSS   VSS  sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ matches xmb3
xmbo    buf   enb   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ reference starts from VSS

* ---- Mean reference ---------------------------------------------------------
* Two RC sections. The ripple left on ref then lags the input by nearly 180
* degrees, so it peaks away from the crossings and moves neither edge, where
* one section's 90-degree ripple moved them by fc/f (0.2 rad at code 0).
* rhigh puts about 6 fF on buf, where an rppd of the same value put 29 fF.
xrf     buf  mid  VSS  rhigh w=0.5u l=135u b=0                                               $ 400 kOhm
xcm     mid  VSS  cap_cmim w=28.9u l=28.9u                                                  $ 1.25 pF, 0.5 us
xrf2    mid  ref  VSS  rhigh w=0.5u l=135u b=0                                               $ 400 kOhm
xcf     ref  VSS  cap_cmim w=28.9u l=28.9u                                                  $ 1.25 pF, poles at 0.12 and 0.83 MHz

* ---- Comparator -------------------------------------------------------------
* The hysteresis comes from the latch ratio alone. A current switched in from
* the output made a loop through the inverters whose flip the simulator could
* not follow in the whole-macro runs.
xmct    cs    vbl   VDD   VDD  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ 4 uA sets the regeneration speed
xmc1    ca    buf   cs    cs   sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ small drains keep the latch nodes light
xmc2    cb    ref   cs    cs   sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ matches xmc1
xmc3    ca    ca    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum gates on the latch nodes
xmc4    cb    cb    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ matches xmc3
xmc5    ca    cb    VSS   VSS  sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u $ ratio 1.3, about 6 mV of hysteresis at tt
xmc6    cb    ca    VSS   VSS  sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u $ matches xmc5

* ---- Output stage -----------------------------------------------------------
xmo1    od    ca    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ copies the diode current
xmo2    od    od    VDD   VDD  sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ short mirror for speed
xmo3    on    od    VDD   VDD  sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ matches xmo2
xmo4    on    cb    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ copies the diode current
xmoo    on    enb   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the slow node while disabled

* ---- Logic ------------------------------------------------------------------
xmi1n   p1    on    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter
xmi1p   p1    on    VDD   VDD  sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ minimum inverter
xmi2n   p2    p1    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter
xmi2p   p2    p1    VDD   VDD  sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ minimum inverter

* OUT = EN and not p2, OUTB = EN and not p1
xmtn1   OUT   p2    VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ nor2_1 strength
xmtn2   OUT   enb   VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ nor2_1 strength
xmtp1   ot    enb   VDD   VDD  sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ nor2_1 strength
xmtp2   OUT   p2    ot    VDD  sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ nor2_1 strength
xmbn1   OUTB  p1    VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ nor2_1 strength
xmbn2   OUTB  enb   VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ nor2_1 strength
xmbp1   obt   enb   VDD   VDD  sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ nor2_1 strength
xmbp2   OUTB  p1    obt   VDD  sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ nor2_1 strength

* ---- Wire loads -------------------------------------------------------------
* Latch and output nodes carry more than the wire of a compact layout. The
* margin slows the latch flip to what the simulator can follow: with 3 fF
* the whole-macro runs stopped with "timestep too small" at a flip.
xwca    ca   VSS  cparasitic c=6f
xwcb    cb   VSS  cparasitic c=6f
xwod    od   VSS  cparasitic c=2f
xwon    on   VSS  cparasitic c=10f

.ends squarer
