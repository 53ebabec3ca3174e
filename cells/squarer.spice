* ----------------------------------------------------------------------------
* squarer.spice  Duty-locked comparator with inverter outputs
* ----------------------------------------------------------------------------

.subckt squarer IN AUX REF EN VBC TB T0 T1 T2 T3 T4 OUT OUTB VDD VSS

* ---- Enable ----------------------------------------------------------------
xmen_n  enb   EN    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter
xmen_p  enb   EN    VDD   VDD  sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ minimum inverter
xmbp    VBC   enb   vbl   VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ pass to local bias, gates only
xmbu    vbl   EN    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ tails off while disabled

* ---- Preamplifier -----------------------------------------------------------
* The load's cross-coupled devices cancel 0.75 of the diode conductance, so
* the stage gains without latching. The duty loop removes the offsets of the
* pair and load, but their mismatch still changes the delay.
xmct    cs    vbl   VDD   VDD  sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 2 uA
xmc1    ca    IN    cs    cs   sg13_lv_pmos w=2.1u l=0.5u ng=14 as=0.41p ad=0.36p ps=6.6u pd=5.8u   $ 2 fF on IN, fingers as wide as xmc1a
xmc2    cb    REF   cs    cs   sg13_lv_pmos w=2.1u l=0.5u ng=14 as=0.41p ad=0.36p ps=6.6u pd=5.8u   $ matches xmc1
xmc1a   ca    AUX   cs    cs   sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one finger at twice the length, about 1/28 of AUX
xmc2a   cb    REF   cs    cs   sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ matches xmc1a
xmc3    ca    ca    VSS   VSS  sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ 0.5 um2, smaller ones slowed one edge under mismatch
xmc4    cb    cb    VSS   VSS  sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ matches xmc3
xmc5    ca    cb    VSS   VSS  sg13_lv_nmos w=0.75u l=0.5u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ ratio 0.75
xmc6    cb    ca    VSS   VSS  sg13_lv_nmos w=0.75u l=0.5u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ matches xmc5

* Trim pair in parallel with the input pair, driven by the duty integrator
xmtt    ts    vbl   VDD   VDD  sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 2 uA, trim range near +/-50 mV
xmt1    cb    ga    ts    ts   sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ OUT high too long lifts ga
xmt2    ca    gb    ts    ts   sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ matches xmt1

* ---- Gain stage -----------------------------------------------------------
xmo1    od    ca    VSS   VSS  sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ three times the diode current
xmo2    od    od    VDD   VDD  sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ mirror
xmo3    on    od    VDD   VDD  sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ matches xmo2
xmo4    on    cb    VSS   VSS  sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ matches xmo1
xmoo    on    enb   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the output low while disabled

* ---- Logic ------------------------------------------------------------------
* OUT and OUTB both follow p1, so their edges differ by one inverter delay.
* Two mirror stages with crossed inputs put them on paths of different speed,
* and the pump, which compares OUT with OUTB, then held the wrong duty.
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

* ---- Duty pump --------------------------------------------------------------
* The pump current follows the tuning current, (6 + CODE) units, so the
* charge per oscillation cycle and the loop's gain per cycle hold over the
* codes.
xmpb    pn    TB    VSS   VSS  sg13_lv_nmos w=1.8u l=8u as=0.612p ad=0.612p ps=5.28u pd=5.28u    $ base, 6 units of 0.3u/8u
xmp0    pn    T0    VSS   VSS  sg13_lv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ 1 unit
xmp1    pn    T1    VSS   VSS  sg13_lv_nmos w=0.6u l=8u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ 2 units
xmp2    pn    T2    VSS   VSS  sg13_lv_nmos w=1.2u l=8u as=0.408p ad=0.408p ps=3.08u pd=3.08u    $ 4 units
xmp3    pn    T3    VSS   VSS  sg13_lv_nmos w=2.4u l=8u as=0.816p ad=0.816p ps=5.48u pd=5.48u    $ 8 units
xmp4    pn    T4    VSS   VSS  sg13_lv_nmos w=4.8u l=8u as=1.632p ad=1.632p ps=10.28u pd=10.28u $ 16 units
xmpe    pr    EN    pn    VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ pump off while disabled
xmpu    pr    EN    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ pump off while disabled
xmpd    pr    pr    VDD   VDD  sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ pump reference
xmps    ps    prf   VDD   VDD  sg13_lv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ 1.5 times xmpd
* The code lines carry ripple at the oscillation frequency from the
* conveyors' sinks, and a pump current that follows OUT shifts the duty.
* The copy is therefore filtered.
xrpf    pr    prf   VSS   rhigh w=0.5u l=368u b=0                                              $ 1 MOhm
xcpf    prf   VDD   cap_cmim w=18.3u l=18.3u                                                   $ 0.5 pF, 0.5 us
xmpa    da    OUTB  ps    VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ steered by the rail-to-rail outputs
xmpc    db    OUT   ps    VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ matches xmpa

* ---- Duty integrator --------------------------------------------------------
* Cross-coupled devices at 0.97 of the diode width leave 3 % of its
* conductance, a lossy integrator across xci. Their matching sets the
* residual duty error, so they are large.
xmi3    da    da    VSS   VSS  sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u       $ 30 um2 for matching
xmi4    db    db    VSS   VSS  sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u       $ matches xmi3
xmi5    da    db    VSS   VSS  sg13_lv_nmos w=2.91u l=10u as=0.9894p ad=0.9894p ps=6.5u pd=6.5u  $ ratio 0.97
xmi6    db    da    VSS   VSS  sg13_lv_nmos w=2.91u l=10u as=0.9894p ad=0.9894p ps=6.5u pd=6.5u  $ matches xmi5
xci     da    db    cap_cmim w=25.8u l=25.8u                                                   $ 1 pF sets the gain per cycle

* The ripple filter turns the pump's triangle, which would advance both edges
* by its peak, into a small sine that crosses zero near the edges.
xrfa    da    ga    VSS   rhigh w=0.5u l=110u b=0                                              $ 300 kOhm
xrfb    db    gb    VSS   rhigh w=0.5u l=110u b=0                                              $ matches xrfa
xcf     ga    gb    cap_cmim w=8.2u l=8.2u                                                     $ 0.1 pF, pole near 2.6 MHz

* ---- Wire loads -------------------------------------------------------------
xwca    ca   VSS  cparasitic c=2f
xwcb    cb   VSS  cparasitic c=2f
xwod    od   VSS  cparasitic c=2f
xwon    on   VSS  cparasitic c=3f

.ends squarer
