* ----------------------------------------------------------------------------
* allpass.spice  First-order all-pass section, I to Q
* ----------------------------------------------------------------------------
.subckt allpass I Q VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4
+ CB0 CB1 CB2 CB3 CB4 VDD VSS

* ---- Low-pass core ----------------------------------------------------------
* X2 and X3 in series set Req = Rx2 + Rx3, and Z2 charges C1 with (I - VC)/Req.
xddcc2 I    I    I    J    VC   VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4 CB0 CB1 CB2 CB3 CB4 VDD VSS ddcc
xddcc3 VC   VC   VC   J    VDD  VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4 CB0 CB1 CB2 CB3 CB4 VDD VSS ddcc
xc1    VC1  VSS  cap_cmim w=23.3u l=23.3u                 $ 0.82 pF, with about 77 fF of drawn wiring on VC
xr1z   VC   VC1  VSS rppd w=0.5u l=14.5u                  $ 7.5 kOhm, cancels the lag of the drawn conveyors, fits beside C1

* ---- Output Q = 2 VC - I ------------------------------------------------------
xddcc1 VC   I    VC   Q    VDD  VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4 CB0 CB1 CB2 CB3 CB4 VDD VSS ddcc
.ends allpass
