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
xc2    IC2  VSS  cap_cmim w=21u   l=21u                   $ 0.66 pF, sets f with the tuning current, I carries 65 fF of wiring
* The lead zero R_z C2 = 1.2 ns cancels the conveyors' delay in the
* integrator, so I leads Q by 90 degrees at every code.
xrz    I    IC2  VSS rppd w=1u l=6.7u                     $ 1.8 kOhm

* ---- Squarers ---------------------------------------------------------------
* Q's squared edges lag I's by 2 to 5 degrees (Q's odd harmonics and its
* smaller slope). I's squarer therefore takes about 1/28 of Q on its AUX
* input, which delays I's edges by about 3 degrees at every code, and Q's
* squarer has AUX on VREF so both present the same devices.
xsqi   I    Q    VREF EN   VBC  TB T0 T1 T2 T3 T4 PH0  PH180 VDD VSS squarer
xsqq   Q    VREF VREF EN   VBC  TB T0 T1 T2 T3 T4 PH90 PH270 VDD VSS squarer

* ---- Wire loads -------------------------------------------------------------
* Estimated from the floorplan: the loop nets cross the all-pass block, the
* bias and code lines run to five conveyors and two squarers.
xwi    I      VSS  cparasitic c=15f
xwq    Q      VSS  cparasitic c=15f
xwj2   J2     VSS  cparasitic c=5f
xwref  VREF   VSS  cparasitic c=20f
xwnref NREF   VSS  cparasitic c=10f
xwbp   VBP    VSS  cparasitic c=30f
xwbcp  VBCP   VSS  cparasitic c=30f
xwbn   VBN    VSS  cparasitic c=30f
xwbcn  VBCN   VSS  cparasitic c=30f
xwbc   VBC    VSS  cparasitic c=15f
xwtb   TB     VSS  cparasitic c=30f
xwt0   T0     VSS  cparasitic c=30f
xwt1   T1     VSS  cparasitic c=30f
xwt2   T2     VSS  cparasitic c=30f
xwt3   T3     VSS  cparasitic c=30f
xwt4   T4     VSS  cparasitic c=30f
xwcb0  CB0    VSS  cparasitic c=20f
xwcb1  CB1    VSS  cparasitic c=20f
xwcb2  CB2    VSS  cparasitic c=20f
xwcb3  CB3    VSS  cparasitic c=20f
xwcb4  CB4    VSS  cparasitic c=20f

* ---- Conveyor inner wire loads ----------------------------------------------
* Inner nodes are reached by hierarchical name, so the conveyor cell carries
* no estimated loads of its own. The all-pass section is simulated from its
* extracted layout and needs none.
xwg4   xddcc4.G   VSS  cparasitic c=3f
xwyf4  xddcc4.YF  VSS  cparasitic c=2f
xwd4   xddcc4.D   VSS  cparasitic c=3f
xwna4  xddcc4.NA  VSS  cparasitic c=2f
xwnb4  xddcc4.NB  VSS  cparasitic c=2f
xwg5   xddcc5.G   VSS  cparasitic c=3f
xwyf5  xddcc5.YF  VSS  cparasitic c=2f
xwd5   xddcc5.D   VSS  cparasitic c=3f
xwna5  xddcc5.NA  VSS  cparasitic c=2f
xwnb5  xddcc5.NB  VSS  cparasitic c=2f
.ends gauq
