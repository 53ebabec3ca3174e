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
* resistance is 1/gm of 42 units on the base line and follows Rx2 and Rx3 over
* process and temperature. An rppd here over-compensates at ff, 105 C with
* passives wcs and the loop decays.
xzf    VDD  VDD  XZ   VSS  sg13_lv_nmos w=6.3u    l=0.15u  ng=42  as=1.242p   ad=1.197p   ps=23.16u   pd=22.26u  $ 6.1 kOhm at tt, 42 set by code 31 at ss_cold
xzs    XZ   TB   VSS  VSS  sg13_lv_nmos w=25.2u   l=3u     ng=42  as=4.968p   ad=4.788p   ps=42.96u   pd=41.16u  $ 0.1 uA a unit, 4.2 uA

* ---- Output Q = 2 VC - I ------------------------------------------------------
xddcc1 VC   I    VC   Q    VDD  VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4 CB0 CB1 CB2 CB3 CB4 VDD VSS ddcc
.ends allpass
