* ----------------------------------------------------------------------------
* tdac.spice  Bias lines, tuning code drivers and VREF
* ----------------------------------------------------------------------------
.subckt tdac EN CODE4 CODE3 CODE2 CODE1 CODE0 NREF VBP VBCP VBN VBCN TB T0 T1 T2 T3 T4
+ CB0 CB1 CB2 CB3 CB4 VREF VBC VDD VSS

* ---- Enable buffer ----------------------------------------------------------
* Static logic is minimum size to keep its leakage low at ff_hot.
xenn1  ENB   EN    VSS   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xenp1  ENB   EN    VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xenn2  ENI   ENB   VSS   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xenp2  ENI   ENB   VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* ---- NREF mirrors -----------------------------------------------------------
* Unit is the NREF diode (w=1u l=10u at 1 uA). Two in series carry 0.5 uA.
xnp1   VBP   NREF  SP1   VSS   sg13_lv_nmos w=1u      l=10u           as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u   $ 0.5 uA into VBP
xnp2   SP1   NREF  VSS   VSS   sg13_lv_nmos w=1u      l=10u           as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xncp   VBCP  NREF  VSS   VSS   sg13_lv_nmos w=1u      l=10u           as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u   $ 1 uA out of VBCP
xnc1   VBC   NREF  SC    VSS   sg13_lv_nmos w=1u      l=10u           as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u   $ 0.5 uA into VBC
xnc2   SC    NREF  VSS   VSS   sg13_lv_nmos w=1u      l=10u           as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xns    PB    NREF  VSS   VSS   sg13_lv_nmos w=1u      l=10u           as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u   $ 1 uA into PB

* ---- PMOS lines -------------------------------------------------------------
* Each reference is a series stack of the consumer's own device, so finger
* width and length match at a fraction of the current.
xpbp1  BP1   VBP   VDD   VDD   sg13_lv_pmos w=8u      l=1u     ng=4   as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u   $ 8 x w=8u l=1u, 1/8 of 4 uA
xpbp2  BP2   VBP   BP1   VDD   sg13_lv_pmos w=8u      l=1u     ng=4   as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u
xpbp3  BP3   VBP   BP2   VDD   sg13_lv_pmos w=8u      l=1u     ng=4   as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u
xpbp4  BP4   VBP   BP3   VDD   sg13_lv_pmos w=8u      l=1u     ng=4   as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u
xpbp5  BP5   VBP   BP4   VDD   sg13_lv_pmos w=8u      l=1u     ng=4   as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u
xpbp6  BP6   VBP   BP5   VDD   sg13_lv_pmos w=8u      l=1u     ng=4   as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u
xpbp7  BP7   VBP   BP6   VDD   sg13_lv_pmos w=8u      l=1u     ng=4   as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u
xpbp8  VBP   VBP   BP7   VDD   sg13_lv_pmos w=8u      l=1u     ng=4   as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u
* VBCP is a cascode replica at the conveyor's current density over a 190 mV
* drop, which is then the drain margin of the conveyor's PMOS mirror.
xrcp   VDD   CPR   VDD rhigh w=0.5u l=64u                                           $ 190 kOhm
xpcp   VBCP  VBCP  CPR   VDD   sg13_lv_pmos w=2.4u    l=0.3u   ng=2   as=0.816p   ad=0.456p   ps=6.16u    pd=3.16u   $ 1 uA, density of xpca
xpbc1  BC1   VBC   VDD   VDD   sg13_lv_pmos w=1u      l=1u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u   $ 2 x w=1u l=1u, 1/2 of 1 uA
xpbc2  VBC   VBC   BC1   VDD   sg13_lv_pmos w=1u      l=1u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* ---- Sources for the NMOS lines ---------------------------------------------
* PB is an internal long-channel PMOS reference. Its length keeps the sources
* accurate over their wide drain range.
xpb    PB    PB    VDD   VDD   sg13_lv_pmos w=1u      l=4u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u   $ 1 uA
xsn1   VBN   PB    VDD   VDD   sg13_lv_pmos w=1u      l=4u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u   $ 1.5 uA
xsn2   SN2   PB    VDD   VDD   sg13_lv_pmos w=1u      l=4u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xsn3   VBN   PB    SN2   VDD   sg13_lv_pmos w=1u      l=4u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xscn   VBCN  PB    VDD   VDD   sg13_lv_pmos w=1u      l=4u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u   $ 1 uA
xstb1  TB    PB    VDD   VDD   sg13_lv_pmos w=1u      l=4u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u   $ 1 uA each
xstb2  TB    PB    VDD   VDD   sg13_lv_pmos w=1u      l=4u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xstb3  TB    PB    VDD   VDD   sg13_lv_pmos w=1u      l=4u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xsvr   VREF  PB    VDD   VDD   sg13_lv_pmos w=1u      l=4u            as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u   $ 1 uA

* ---- NMOS lines -------------------------------------------------------------
xnbn1  VBN   VBN   BN1   VSS   sg13_lv_nmos w=4u      l=1u     ng=2   as=1.36p    ad=0.76p    ps=9.36u    pd=4.76u   $ 4 x w=4u l=1u, 1/4 of 6 uA
xnbn2  BN1   VBN   BN2   VSS   sg13_lv_nmos w=4u      l=1u     ng=2   as=1.36p    ad=0.76p    ps=9.36u    pd=4.76u
xnbn3  BN2   VBN   BN3   VSS   sg13_lv_nmos w=4u      l=1u     ng=2   as=1.36p    ad=0.76p    ps=9.36u    pd=4.76u
xnbn4  BN3   VBN   VSS   VSS   sg13_lv_nmos w=4u      l=1u     ng=2   as=1.36p    ad=0.76p    ps=9.36u    pd=4.76u
* VBCN is a cascode replica at the conveyor's current density over a 250 mV
* drop, which is then the drain margin of the fold sinks. rhigh falls with
* temperature while the current rises, so the drop holds over temperature.
xncn   VBCN  VBCN  CNR   VSS   sg13_lv_nmos w=0.3u    l=0.3u          as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u   $ 1 uA, density of xca
xrcn   CNR   VSS   VSS rhigh w=0.5u l=84u                                           $ 250 kOhm
* TB is 30 tuning units at 0.1 uA each rather than a scaled-down device.
* It drives up to 615 unit gates and must settle within a few microseconds.
xntb   TB    TB    VSS   VSS   sg13_lv_nmos w=18u     l=3u     ng=30  as=3.6p     ad=3.42p    ps=31.2u    pd=29.4u

* ---- VREF -------------------------------------------------------------------
* The X sinks need VREF to rise with temperature and the G node needs it low
* at 105 C. The PTAT current into rppd alone doubles VREF from -40 to 105 C,
* so part of the string is rhigh, whose falling value flattens the rise to
* about 0.19 V cold and 0.25 V hot.
xrv1   VREF VR1  VSS rppd  w=0.5u l=53.8u                  $ 4 x 28 kOhm
xrv2   VR1  VR2  VSS rppd  w=0.5u l=53.8u
xrv3   VR2  VR3  VSS rppd  w=0.5u l=53.8u
xrv4   VR3  VR4  VSS rppd  w=0.5u l=53.8u
xrv5   VR4  VSS  VSS rhigh w=0.5u l=42.1u                  $ 114 kOhm
xcvr   VREF VSS cap_cmim w=18.3u l=18.3u  $ 0.5 pF

* ---- Power-down -------------------------------------------------------------
xupbp  VBP   ENI   VDD   VDD   sg13_lv_pmos w=0.5u    l=0.13u         as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xupcp  VBCP  ENI   VDD   VDD   sg13_lv_pmos w=0.5u    l=0.13u         as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xupbc  VBC   ENI   VDD   VDD   sg13_lv_pmos w=0.5u    l=0.13u         as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xuppb  PB    ENI   VDD   VDD   sg13_lv_pmos w=0.5u    l=0.13u         as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xdnbn  VBN   ENB   VSS   VSS   sg13_lv_nmos w=0.5u    l=0.13u         as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xdncn  VBCN  ENB   VSS   VSS   sg13_lv_nmos w=0.5u    l=0.13u         as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
xdntb  TB    ENB   VSS   VSS   sg13_lv_nmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xdnvr  VREF  ENB   VSS   VSS   sg13_lv_nmos w=0.5u    l=0.13u         as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* ---- Code bit 0 ------------------------------------------------------------
xnda0  CB0   CODE0 NA0   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xndb0  NA0   ENI   VSS   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xpda0  CB0   CODE0 VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xpdb0  CB0   ENI   VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xonn0  ON0   CB0   VSS   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xonp0  ON0   CB0   VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xtgn0  T0    ON0   TB    VSS   sg13_lv_nmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xtgp0  T0    CB0   TB    VDD   sg13_lv_pmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xpdt0  T0    CB0   VSS   VSS   sg13_lv_nmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* ---- Code bit 1 ------------------------------------------------------------
xnda1  CB1   CODE1 NA1   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xndb1  NA1   ENI   VSS   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xpda1  CB1   CODE1 VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xpdb1  CB1   ENI   VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xonn1  ON1   CB1   VSS   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xonp1  ON1   CB1   VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xtgn1  T1    ON1   TB    VSS   sg13_lv_nmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xtgp1  T1    CB1   TB    VDD   sg13_lv_pmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xpdt1  T1    CB1   VSS   VSS   sg13_lv_nmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* ---- Code bit 2 ------------------------------------------------------------
xnda2  CB2   CODE2 NA2   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xndb2  NA2   ENI   VSS   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xpda2  CB2   CODE2 VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xpdb2  CB2   ENI   VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xonn2  ON2   CB2   VSS   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xonp2  ON2   CB2   VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xtgn2  T2    ON2   TB    VSS   sg13_lv_nmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xtgp2  T2    CB2   TB    VDD   sg13_lv_pmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xpdt2  T2    CB2   VSS   VSS   sg13_lv_nmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* ---- Code bit 3 ------------------------------------------------------------
xnda3  CB3   CODE3 NA3   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xndb3  NA3   ENI   VSS   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xpda3  CB3   CODE3 VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xpdb3  CB3   ENI   VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xonn3  ON3   CB3   VSS   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xonp3  ON3   CB3   VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xtgn3  T3    ON3   TB    VSS   sg13_lv_nmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xtgp3  T3    CB3   TB    VDD   sg13_lv_pmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xpdt3  T3    CB3   VSS   VSS   sg13_lv_nmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* ---- Code bit 4 ------------------------------------------------------------
xnda4  CB4   CODE4 NA4   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xndb4  NA4   ENI   VSS   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xpda4  CB4   CODE4 VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xpdb4  CB4   ENI   VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xonn4  ON4   CB4   VSS   VSS   sg13_lv_nmos w=0.15u   l=0.13u         as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
xonp4  ON4   CB4   VDD   VDD   sg13_lv_pmos w=0.3u    l=0.13u         as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
xtgn4  T4    ON4   TB    VSS   sg13_lv_nmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xtgp4  T4    CB4   TB    VDD   sg13_lv_pmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xpdt4  T4    CB4   VSS   VSS   sg13_lv_nmos w=1u      l=0.13u         as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

.ends tdac
