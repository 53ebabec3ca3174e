* ----------------------------------------------------------------------------
* ddcc.spice  Code-sliced differential difference current conveyor
* ----------------------------------------------------------------------------
.subckt ddcc Y1 Y2 Y3 X Z VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4
+ CB0 CB1 CB2 CB3 CB4 VDD VSS

* ---- Differential difference input -----------------------------------------
* Each pair sits in its own well tied to its source, for input range at 1.08 V.
xtail1 S1   VBP  VDD  VDD  sg13_lv_pmos w=7u      l=1u     ng=4   as=1.855p   ad=1.33p    ps=12.62u   pd=8.52u   $ 3.5 uA, wide for Vdsat under 0.2 V at ss_hot
xtail2 S2   VBP  VDD  VDD  sg13_lv_pmos w=7u      l=1u     ng=4   as=1.855p   ad=1.33p    ps=12.62u   pd=8.52u
xy1    NA   Y1   S1   S1   sg13_lv_pmos w=2u      l=0.5u          as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u   $ weak inversion, small gate load on C1 and C2
xy2    NB   Y2   S1   S1   sg13_lv_pmos w=2u      l=0.5u          as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
xy3    NA   Y3   S2   S2   sg13_lv_pmos w=2u      l=0.5u          as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
xyf    NB   YF   S2   S2   sg13_lv_pmos w=2u      l=0.5u          as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u

* ---- Folded cascode load ----------------------------------------------------
* The pairs fold into NA and NB, so G is never a pair drain.
xfa    NA   VBN  VSS  VSS  sg13_lv_nmos w=6.8u    l=1u     ng=2   as=2.312p   ad=1.292p   ps=14.96u   pd=7.56u   $ 10.2 uA: 6.6 uA left for the cascode, wide for Vdsat
xfb    NB   VBN  VSS  VSS  sg13_lv_nmos w=6.8u    l=1u     ng=2   as=2.312p   ad=1.292p   ps=14.96u   pd=7.56u
xca    NDA  VBCN NA   VSS  sg13_lv_nmos w=2u      l=0.3u          as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u   $ short, low capacitance at NA
xcb    G    VBCN NB   VSS  sg13_lv_nmos w=2u      l=0.3u          as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
xma    PA   NDA  VDD  VDD  sg13_lv_pmos w=4u      l=0.2u   ng=2   as=1.36p    ad=0.76p    ps=9.36u    pd=4.76u   $ short for the mirror pole, 4u keeps the Vsg for xpca
xmb    PB   NDA  VDD  VDD  sg13_lv_pmos w=4u      l=0.2u   ng=2   as=1.36p    ad=0.76p    ps=9.36u    pd=4.76u
xpca   NDA  VBCP PA   VDD  sg13_lv_pmos w=16u     l=0.3u   ng=8   as=3.64p    ad=3.04p    ps=23.64u   pd=19.04u   $ wide for a low Vdsat under G at 1.08 V
xpcb   G    VBCP PB   VDD  sg13_lv_pmos w=16u     l=0.3u   ng=8   as=3.64p    ad=3.04p    ps=23.64u   pd=19.04u

* ---- Replica follower -------------------------------------------------------
* 44 fixed units at unit density give the follower's Vgs at every code. Its
* gm sets the feedback pole at YF, which holds the phase margin at code 0.
* Its sink is 44 sink units.
xrep   VDD  G    YF   VSS  sg13_lv_nmos w=6.6u    l=0.15u  ng=44  as=1.299p   ad=1.254p   ps=24.22u   pd=23.32u
xrsnk  YF   TB   VSS  VSS  sg13_lv_nmos w=26.4u   l=3u     ng=44  as=5.196p   ad=5.016p   ps=44.92u   pd=43.12u

* ---- Sliced X follower ------------------------------------------------------
* Unit 0.15u/0.15u at 0.1 uA, weak inversion, so Rx = 1/gm tracks the current
* and the gate load on G stays small.
xfb0   D    G    X    VSS  sg13_lv_nmos w=0.9u    l=0.15u  ng=6   as=0.216p   ad=0.171p   ps=4.08u    pd=3.18u   $ base, 6 units
xf0    D0   G    X    VSS  sg13_lv_nmos w=0.15u   l=0.15u  ng=1   as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xf1    D1   G    X    VSS  sg13_lv_nmos w=0.3u    l=0.15u  ng=2   as=0.102p   ad=0.057p   ps=1.96u    pd=1.06u
xf2    D2   G    X    VSS  sg13_lv_nmos w=0.6u    l=0.15u  ng=4   as=0.159p   ad=0.114p   ps=3.02u    pd=2.12u
xf3    D3   G    X    VSS  sg13_lv_nmos w=1.2u    l=0.15u  ng=8   as=0.273p   ad=0.228p   ps=5.14u    pd=4.24u
xf4    D4   G    X    VSS  sg13_lv_nmos w=2.4u    l=0.15u  ng=16  as=0.501p   ad=0.456p   ps=9.38u    pd=8.48u

* Slices are enabled at the drain and every gate stays on G. The load on G and
* the loop delay are then the same at every code, so one lead zero in the
* integrator cancels the delay at all codes. Each switch sits in a well tied
* to D, because D is only 0.55 V at ss_cold and body effect would cut it off.
xsw0   D0   CB0  D    D    sg13_lv_pmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u   $ drop under 5 mV at ss_cold
xsw1   D1   CB1  D    D    sg13_lv_pmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xsw2   D2   CB2  D    D    sg13_lv_pmos w=2u      l=0.13u         as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
xsw3   D3   CB3  D    D    sg13_lv_pmos w=4u      l=0.13u         as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u
xsw4   D4   CB4  D    D    sg13_lv_pmos w=8u      l=0.13u         as=2.72p    ad=2.72p    ps=16.68u   pd=16.68u

* ---- X sinks ----------------------------------------------------------------
* Unit 0.6u/3u at 0.1 uA. It has the gate area of a 0.3u/6u unit for matching
* of the tuning current, and a Vdsat about 45 mV lower at 105 C.
xsb    X    TB   VSS  VSS  sg13_lv_nmos w=3.6u    l=3u     ng=6   as=0.864p   ad=0.684p   ps=7.68u    pd=5.88u   $ base, 6 units
xs0    X    T0   VSS  VSS  sg13_lv_nmos w=0.6u    l=3u     ng=1   as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
xs1    X    T1   VSS  VSS  sg13_lv_nmos w=1.2u    l=3u     ng=2   as=0.408p   ad=0.228p   ps=3.76u    pd=1.96u
xs2    X    T2   VSS  VSS  sg13_lv_nmos w=2.4u    l=3u     ng=4   as=0.636p   ad=0.456p   ps=5.72u    pd=3.92u
xs3    X    T3   VSS  VSS  sg13_lv_nmos w=4.8u    l=3u     ng=8   as=1.092p   ad=0.912p   ps=9.64u    pd=7.84u
xs4    X    T4   VSS  VSS  sg13_lv_nmos w=9.6u    l=3u     ng=16  as=2.004p   ad=1.824p   ps=17.48u   pd=15.68u

* ---- Z output ---------------------------------------------------------------
* The follower current is copied to Z, less a sink equal to the X sink.
xzd    D    D    VDD  VDD  sg13_lv_pmos w=3u      l=0.3u          as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u   $ low Vsg keeps D high for the switches, short for the mirror pole
xzm    Z    D    VDD  VDD  sg13_lv_pmos w=3u      l=0.3u          as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u
xzb    Z    TB   VSS  VSS  sg13_lv_nmos w=3.6u    l=3u     ng=6   as=0.864p   ad=0.684p   ps=7.68u    pd=5.88u
xz0    Z    T0   VSS  VSS  sg13_lv_nmos w=0.6u    l=3u     ng=1   as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
xz1    Z    T1   VSS  VSS  sg13_lv_nmos w=1.2u    l=3u     ng=2   as=0.408p   ad=0.228p   ps=3.76u    pd=1.96u
xz2    Z    T2   VSS  VSS  sg13_lv_nmos w=2.4u    l=3u     ng=4   as=0.636p   ad=0.456p   ps=5.72u    pd=3.92u
xz3    Z    T3   VSS  VSS  sg13_lv_nmos w=4.8u    l=3u     ng=8   as=1.092p   ad=0.912p   ps=9.64u    pd=7.84u
xz4    Z    T4   VSS  VSS  sg13_lv_nmos w=9.6u    l=3u     ng=16  as=2.004p   ad=1.824p   ps=17.48u   pd=15.68u
.ends ddcc
