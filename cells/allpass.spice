* ----------------------------------------------------------------------------
* allpass.spice  First-order all-pass section, I to Q
* ----------------------------------------------------------------------------
.subckt allpass I Q VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4
+ CB0 CB1 CB2 CB3 CB4 VDD VSS

* ---- Low-pass core ----------------------------------------------------------
* X2 and X3 in series set Req = Rx2 + Rx3, and Z2 charges C1 with (I - VC)/Req.
xddcc2 I    I    I    J    VC   VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4 CB0 CB1 CB2 CB3 CB4 VDD VSS ddcc
xddcc3 VC   VC   VC   J    VDD  VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4 CB0 CB1 CB2 CB3 CB4 VDD VSS ddcc
xc1    VC   XZ   cap_cmim w=23.3u l=23.3u                 $ 0.82 pF, with about 85 fF of drawn wiring on VC

* ---- Lead zero --------------------------------------------------------------
* C1 returns to the source of a follower slice instead of VSS, so the zero's
* resistance is 1/gm of 46 units on the base line and follows Rx2 and Rx3 over
* process and temperature. An rppd here over-compensates at ff, 105 C with
* passives wcs and the loop decays.
xzf    VDD  ZG   XZ   VSS  sg13_lv_nmos w=6.9u    l=0.15u  ng=46  as=1.356p   ad=1.311p   ps=25.28u   pd=24.38u  $ 6.5 kOhm at tt, 46 set by code 31 at ss_cold
xzs    XZ   TB   VSS  VSS  sg13_lv_nmos w=27.6u   l=3u     ng=46  as=5.424p   ad=5.244p   ps=46.88u   pd=45.08u  $ 0.1 uA a unit, 4.6 uA

* ---- Slice gate bias --------------------------------------------------------
* The gate sits on a replica stack to VSS rather than on VDD, because XZ
* follows the gate and C1 would carry supply ripple straight into VC. XZ then
* sits near ZD, 0.24 to 0.36 V over the corners. VBP does not follow VDD
* exactly, so ZG carries a large MOS capacitor against the feed's ripple.
xzp    ZG   VBP  VDD  VDD  sg13_lv_pmos w=1u      l=1u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u   $ 0.5 uA, unit of the VBP reference
xzr    ZG   ZG   ZD   VSS  sg13_lv_nmos w=0.9u    l=0.15u  ng=6   as=0.216p   ad=0.171p   ps=4.08u    pd=3.18u   $ six follower units near the slice's density
xzn    ZD   ZD   VSS  VSS  sg13_lv_nmos w=1.2u    l=3u     ng=4   as=0.318p   ad=0.228p   ps=3.92u    pd=2.72u   $ two sink units, 90 mV sink margin at ff_wcs_hot
xzc    VSS  ZG   VSS  VSS  sg13_lv_nmos w=8u      l=8u     ng=2   as=2.72p    ad=1.52p    ps=17.36u   pd=8.76u   $ about 0.75 pF at every corner

* ---- Output Q = 2 VC - I ------------------------------------------------------
xddcc1 VC   I    VC   Q    VDD  VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4 CB0 CB1 CB2 CB3 CB4 VDD VSS ddcc
.ends allpass
