* ----------------------------------------------------------------------------
* iref.spice  Constant-gm reference with start-up and power-down
* ----------------------------------------------------------------------------
.subckt iref EN NREF VDD VSS

* ---- Enable inverter --------------------------------------------------------
xinvn  ENB  EN   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp  ENB  EN   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- Core -------------------------------------------------------------------
* M1 carries 0.125 uA per square, near the 0.1 uA per square of the conveyor
* followers, so it sits at their inversion level and the loop sets
* gm1 = ln(8)/R.
xm1    NG   NG   VSS  VSS sg13_lv_nmos w=2u  l=0.5u ng=5  as=0.68p ad=0.68p ps=7.4u  pd=7.4u
xm2    NC2  NG   NS2  VSS sg13_lv_nmos w=16u l=0.5u ng=40 as=5.44p ad=5.44p ps=59.2u pd=59.2u  $ K = 8
* The cascode keeps M2's drain low and steady. Without it DIBL at l=0.5u
* moved the current by 6 % over the supply range.
xmc    NSW  NREF NC2  VSS sg13_lv_nmos w=4u  l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr1    NS2  NR1  VSS rppd w=0.5u l=59u  $ 4 x 30 kohm for 0.5 uA
xr2    NR1  NR2  VSS rppd w=0.5u l=59u
xr3    NR2  NR3  VSS rppd w=0.5u l=59u
xr4    NR3  VSS  VSS rppd w=0.5u l=59u
xm3    NG   ND2  VDD  VDD sg13_lv_pmos w=1u  l=2u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long for mirror accuracy
xm4    ND2  ND2  VDD  VDD sg13_lv_pmos w=1u  l=2u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- Output -----------------------------------------------------------------
xm5    NREF ND2  VDD  VDD sg13_lv_pmos w=2u  l=2u  ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u  $ 2 x M4, 1 uA
xmref  NREF NREF VSS  VSS sg13_lv_nmos w=1u  l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ strong inversion for the tdac mirrors

* ---- Start-up ---------------------------------------------------------------
* While the core is off, the weak stack lifts SU and xsu pulls the PMOS gates
* down. Once NG rises, xsn holds SU near VSS against the stack's 0.1 uA.
xsp1   SP1  ENB  VDD  VDD sg13_lv_pmos w=0.15u l=15u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp2   SP2  ENB  SP1  VDD sg13_lv_pmos w=0.15u l=15u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp3   SP3  ENB  SP2  VDD sg13_lv_pmos w=0.15u l=15u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsp4   SU   ENB  SP3  VDD sg13_lv_pmos w=0.15u l=15u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn    SU   NG   VSS  VSS sg13_lv_nmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as strong as M1
xsu    ND2  SU   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum for low leakage while off

* ---- Power-down -------------------------------------------------------------
xpd1   ND2  EN   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The series switch opens the wide M2 branch, which otherwise leaked 65 nA
* from the parked ND2 at ff_hot.
xpd5   ND2  EN   NSW  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd2   NG   ENB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd3   NREF ENB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd4   SU   ENB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends iref
