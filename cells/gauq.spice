* ----------------------------------------------------------------------------
* gauq.spice  Four-phase quadrature clock macro, top level
* ----------------------------------------------------------------------------
.subckt gauq VDD VSS EN CODE4 CODE3 CODE2 CODE1 CODE0 PH0 PH90 PH180 PH270

* ---- Bias -------------------------------------------------------------------
xiref  EN NREF VDD VSS iref
xtdac  EN CODE4 CODE3 CODE2 CODE1 CODE0 NREF VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4
+      CB0 CB1 CB2 CB3 CB4 VREF VBC VDD VSS tdac

* ---- All-pass section -------------------------------------------------------
xap    I Q VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4 CB0 CB1 CB2 CB3 CB4 VDD VSS allpass

* ---- Integrator -------------------------------------------------------------
* X4 and X5 in series set R = Rx4 + Rx5, matched to Req of the all-pass, and
* Z5 discharges C2 with (Q - VREF)/R.
xddcc4 Q    Q    Q    J2   VDD  VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4 CB0 CB1 CB2 CB3 CB4 VDD VSS ddcc
xddcc5 VREF VREF VREF J2   I    VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4 CB0 CB1 CB2 CB3 CB4 VDD VSS ddcc
xc2    IC2  VSS  cap_cmim w=22.2u l=22.2u                 $ 0.74 pF, sets f with the tuning current
* The lead zero R_z C2 = 1.4 ns cancels the conveyors' delay in the
* integrator, so I leads Q by 90 degrees at every code.
xrz    I    IC2  VSS rppd w=1u l=6.7u                     $ 1.8 kOhm

* ---- Squarers ---------------------------------------------------------------
xsqi   I    EN   VBC  PH0  PH180 VDD VSS squarer
xsqq   Q    EN   VBC  PH90 PH270 VDD VSS squarer

* ---- Wire loads -------------------------------------------------------------
* Estimated from the floorplan: the loop nets cross the all-pass block, the
* bias lines run to five conveyors and two squarers.
xwi    I    VSS  cparasitic c=15f
xwq    Q    VSS  cparasitic c=15f
xwj2   J2   VSS  cparasitic c=5f
xwref  VREF VSS  cparasitic c=20f
xwtb   TB   VSS  cparasitic c=30f
xwbp   VBP  VSS  cparasitic c=30f
xwbn   VBN  VSS  cparasitic c=30f
xwbc   VBC  VSS  cparasitic c=15f
.ends gauq
