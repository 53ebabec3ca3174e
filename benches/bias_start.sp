* bias_start: iref and tdac start-up after enable and after a slow supply ramp
* ----------------------------------------------------------------------------
* bias_start.sp  Start-up of iref and tdac after EN and VDD ramp
* ----------------------------------------------------------------------------

.param code=31
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param ten=2u tramp=50u

* ---- Case 1: supply up, EN edge from a buffer -------------------------------
vsup1  vdd1  0 {vdd}
viref1 vdda1 0 {vdd}
vtdac1 vddb1 0 {vdd}
vin1   a1    0 pulse(0 {vdd} {ten} 1n 1n 1 2)
xbuf1  x1 a1 vdd1 0 sg13g2_buf_1
ren1   x1 EN1 2k
xwen1  EN1 0 cparasitic c=20f
xiref1 EN1 NREF1 vdda1 0 iref
xtdac1 EN1 CODE41 CODE31 CODE21 CODE11 CODE01 NREF1 VBP1 VBCP1 VBN1 VBCN1 TB1
+ T01 T11 T21 T31 T41 CB01 CB11 CB21 CB31 CB41 VREF1 VBC1 vddb1 0 tdac

* static code through 1k
ec01 c01 0 vdd1 0 {bit0}
rc01 c01 CODE01 1k
ec11 c11 0 vdd1 0 {bit1}
rc11 c11 CODE11 1k
ec21 c21 0 vdd1 0 {bit2}
rc21 c21 CODE21 1k
ec31 c31 0 vdd1 0 {bit3}
rc31 c31 CODE31 1k
ec41 c41 0 vdd1 0 {bit4}
rc41 c41 CODE41 1k

* loads: consumer gates, drains held at the line voltage
xlbp1 dbp1 VBP1 vdd1 vdd1 sg13_lv_pmos w=70u l=1u ng=40 as=13.825p ad=13.3p ps=89.3u pd=85.2u
elbp1 ebp1 0 VBP1 0 1
vlbp1 ebp1 dbp1 0
xlcp1 dcp1 VBCP1 vdd1 vdd1 sg13_lv_pmos w=160u l=0.3u ng=80 as=31p ad=30.4p ps=195u pd=190.4u
elcp1 ecp1 0 VBCP1 0 1
vlcp1 ecp1 dcp1 0
xlbc1 dbc1 VBC1 vdd1 vdd1 sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
elbc1 ebc1 0 VBC1 0 1
vlbc1 ebc1 dbc1 0
xlbn1 dbn1 VBN1 0 0 sg13_lv_nmos w=68u l=1u ng=20 as=13.94p ad=12.92p ps=83u pd=75.6u
elbn1 ebn1 0 VBN1 0 1
vlbn1 ebn1 dbn1 0
xlcn1 dcn1 VBCN1 0 0 sg13_lv_nmos w=5u l=2u ng=10 as=1.7p ad=1.7p ps=16.8u pd=16.8u
elcn1 ecn1 0 VBCN1 0 1
vlcn1 ecn1 dcn1 0
xltb1 dtb1 TB1 0 0 sg13_lv_nmos w=90u l=3u ng=150 as=17.28p ad=17.1p ps=148.8u pd=147u
eltb1 etb1 0 TB1 0 1
vltb1 etb1 dtb1 0
xlt01 dt01 T01 0 0 sg13_lv_nmos w=9u l=3u ng=15 as=1.8p ad=1.8p ps=15.6u pd=15.6u
elt01 et01 0 T01 0 1
vlt01 et01 dt01 0
xlt11 dt11 T11 0 0 sg13_lv_nmos w=18u l=3u ng=30 as=3.6p ad=3.42p ps=31.2u pd=29.4u
elt11 et11 0 T11 0 1
vlt11 et11 dt11 0
xlt21 dt21 T21 0 0 sg13_lv_nmos w=36u l=3u ng=60 as=7.02p ad=6.84p ps=60.6u pd=58.8u
elt21 et21 0 T21 0 1
vlt21 et21 dt21 0
xlt31 dt31 T31 0 0 sg13_lv_nmos w=72u l=3u ng=120 as=13.86p ad=13.68p ps=119.4u pd=117.6u
elt31 et31 0 T31 0 1
vlt31 et31 dt31 0
xlt41 dt41 T41 0 0 sg13_lv_nmos w=144u l=3u ng=240 as=27.54p ad=27.36p ps=237u pd=235.2u
elt41 et41 0 T41 0 1
vlt41 et41 dt41 0
clcb01 CB01 0 10f
clcb11 CB11 0 10f
clcb21 CB21 0 10f
clcb31 CB31 0 10f
clcb41 CB41 0 10f
clvr1 VREF1 0 50f

* wire loads
xwvbp1 VBP1 0 cparasitic c=50f
xwvbcp1 VBCP1 0 cparasitic c=50f
xwvbc1 VBC1 0 cparasitic c=50f
xwvbn1 VBN1 0 cparasitic c=50f
xwvbcn1 VBCN1 0 cparasitic c=50f
xwtb1 TB1 0 cparasitic c=50f
xwvref1 VREF1 0 cparasitic c=50f

* unit tuning sink
viu1 iu1 0 0.3
xiu1 iu1 TB1 0 0 sg13_lv_nmos w=0.6u l=3u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- Case 2: EN tied high, slow supply ramp ---------------------------------
vsup2  s2 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
rsup2  s2 vdd2 10
xbuf2  x2 vdd2 vdd2 0 sg13g2_buf_1
ren2   x2 EN2 2k
xwen2  EN2 0 cparasitic c=20f
xiref2 EN2 NREF2 vdd2 0 iref
xtdac2 EN2 CODE42 CODE32 CODE22 CODE12 CODE02 NREF2 VBP2 VBCP2 VBN2 VBCN2 TB2
+ T02 T12 T22 T32 T42 CB02 CB12 CB22 CB32 CB42 VREF2 VBC2 vdd2 0 tdac

* static code through 1k
ec02 c02 0 vdd2 0 {bit0}
rc02 c02 CODE02 1k
ec12 c12 0 vdd2 0 {bit1}
rc12 c12 CODE12 1k
ec22 c22 0 vdd2 0 {bit2}
rc22 c22 CODE22 1k
ec32 c32 0 vdd2 0 {bit3}
rc32 c32 CODE32 1k
ec42 c42 0 vdd2 0 {bit4}
rc42 c42 CODE42 1k

* loads: consumer gates, drains held at the line voltage
xlbp2 dbp2 VBP2 vdd2 vdd2 sg13_lv_pmos w=70u l=1u ng=40 as=13.825p ad=13.3p ps=89.3u pd=85.2u
elbp2 ebp2 0 VBP2 0 1
vlbp2 ebp2 dbp2 0
xlcp2 dcp2 VBCP2 vdd2 vdd2 sg13_lv_pmos w=160u l=0.3u ng=80 as=31p ad=30.4p ps=195u pd=190.4u
elcp2 ecp2 0 VBCP2 0 1
vlcp2 ecp2 dcp2 0
xlbc2 dbc2 VBC2 vdd2 vdd2 sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
elbc2 ebc2 0 VBC2 0 1
vlbc2 ebc2 dbc2 0
xlbn2 dbn2 VBN2 0 0 sg13_lv_nmos w=68u l=1u ng=20 as=13.94p ad=12.92p ps=83u pd=75.6u
elbn2 ebn2 0 VBN2 0 1
vlbn2 ebn2 dbn2 0
xlcn2 dcn2 VBCN2 0 0 sg13_lv_nmos w=5u l=2u ng=10 as=1.7p ad=1.7p ps=16.8u pd=16.8u
elcn2 ecn2 0 VBCN2 0 1
vlcn2 ecn2 dcn2 0
xltb2 dtb2 TB2 0 0 sg13_lv_nmos w=90u l=3u ng=150 as=17.28p ad=17.1p ps=148.8u pd=147u
eltb2 etb2 0 TB2 0 1
vltb2 etb2 dtb2 0
xlt02 dt02 T02 0 0 sg13_lv_nmos w=9u l=3u ng=15 as=1.8p ad=1.8p ps=15.6u pd=15.6u
elt02 et02 0 T02 0 1
vlt02 et02 dt02 0
xlt12 dt12 T12 0 0 sg13_lv_nmos w=18u l=3u ng=30 as=3.6p ad=3.42p ps=31.2u pd=29.4u
elt12 et12 0 T12 0 1
vlt12 et12 dt12 0
xlt22 dt22 T22 0 0 sg13_lv_nmos w=36u l=3u ng=60 as=7.02p ad=6.84p ps=60.6u pd=58.8u
elt22 et22 0 T22 0 1
vlt22 et22 dt22 0
xlt32 dt32 T32 0 0 sg13_lv_nmos w=72u l=3u ng=120 as=13.86p ad=13.68p ps=119.4u pd=117.6u
elt32 et32 0 T32 0 1
vlt32 et32 dt32 0
xlt42 dt42 T42 0 0 sg13_lv_nmos w=144u l=3u ng=240 as=27.54p ad=27.36p ps=237u pd=235.2u
elt42 et42 0 T42 0 1
vlt42 et42 dt42 0
clcb02 CB02 0 10f
clcb12 CB12 0 10f
clcb22 CB22 0 10f
clcb32 CB32 0 10f
clcb42 CB42 0 10f
clvr2 VREF2 0 50f

* wire loads
xwvbp2 VBP2 0 cparasitic c=50f
xwvbcp2 VBCP2 0 cparasitic c=50f
xwvbc2 VBC2 0 cparasitic c=50f
xwvbn2 VBN2 0 cparasitic c=50f
xwvbcn2 VBCN2 0 cparasitic c=50f
xwtb2 TB2 0 cparasitic c=50f
xwvref2 VREF2 0 cparasitic c=50f

* unit tuning sink
viu2 iu2 0 0.3
xiu2 iu2 TB2 0 0 sg13_lv_nmos w=0.6u l=3u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.csparam vdd={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save EN1 vdd2 TB1 TB2 VREF1 VREF2 VBP1 VBCP1 VBN1 VBCN1 VBC1 NREF1 T41 CB41
+ i(viu1) i(viu2) i(viref1) i(vtdac1) i(vlbp1) i(vlcp1) i(vlbc1) i(vlbn1) i(vlcn1) i(vlt41)
tran 10n 70u 0 50n

* ---- Settling ---------------------------------------------------------------
* The final value is the last sample. A case whose core never started ends
* near zero and is reported as 999 us rather than as settled.
let npts = length(time)
let iu1 = -i(viu1)
let iu2 = -i(viu2)
let iu1f = iu1[npts-1]
let iu2f = iu2[npts-1]
let vr1f = v(vref1)[npts-1]
let vr2f = v(vref2)[npts-1]
let eiu1 = abs(iu1/iu1f - 1)
let evr1 = abs(v(vref1)/vr1f - 1)
let eiu2 = abs(iu2/iu2f - 1)
let evr2 = abs(v(vref2)/vr2f - 1)
let half = vdd/2
let top = 0.98*vdd
meas tran tev1 when v(en1)=half rise=1
meas tran tev2 when v(vdd2)=top rise=1
meas tran tiu1 when eiu1=0.02 cross=last
meas tran tvr1 when evr1=0.02 cross=last
meas tran tiu2 when eiu2=0.02 cross=last
meas tran tvr2 when evr2=0.02 cross=last
* Each time is read from its own reference with its sign. The ramp case is
* timed from VDD at 98 %, so a bias that settles on the ramp reads negative.
let s1 = (max(tiu1, tvr1) - tev1)*1e6
let s2 = (max(tiu2, tvr2) - tev2)*1e6
if iu1f < 30n or vr1f < 0.15
  let s1 = 999
end
if iu2f < 30n or vr2f < 0.15
  let s2 = 999
end
echo "settle_us = $&s1"
echo "settle_us = $&s2"

* ---- Final values, case 1 ---------------------------------------------------
meas tran iref_a avg i(viref1) from=60u to=70u
meas tran tdac_a avg i(vtdac1) from=60u to=70u
meas tran iref_off avg i(viref1) from=1u to=1.9u
meas tran tdac_off avg i(vtdac1) from=1u to=1.9u
let iref_off_na = -iref_off*1e9
let tdac_off_na = -tdac_off*1e9
let iref_ua = -iref_a*1e6
let tdac_ua = -tdac_a*1e6
let iu_na = iu1f*1e9
echo "iref_ua = $&iref_ua"
echo "tdac_ua = $&tdac_ua"
echo "vref_v = $&vr1f"
echo "iref_off_na = $&iref_off_na"
echo "tdac_off_na = $&tdac_off_na"
echo "iu_na = $&iu_na"

* ---- Line values, case 1 ----------------------------------------------------
* Currents are per consumer gate in the diode condition.
meas tran vbp_v  find v(vbp1)  at=70u
meas tran vbcp_v find v(vbcp1) at=70u
meas tran vbn_v  find v(vbn1)  at=70u
meas tran vbcn_v find v(vbcn1) at=70u
meas tran vbc_v  find v(vbc1)  at=70u
meas tran tb_v   find v(tb1)   at=70u
meas tran t4_v   find v(t41)   at=70u
meas tran nref_v find v(nref1) at=70u
meas tran ibp    find i(vlbp1) at=70u
meas tran icp    find i(vlcp1) at=70u
meas tran ibc    find i(vlbc1) at=70u
meas tran ibn    find i(vlbn1) at=70u
meas tran icn    find i(vlcn1) at=70u
meas tran it4    find i(vlt41) at=70u
let vbp_ua  = -ibp*1e5
let vbcp_ua = -icp*1e5
let vbc_ua  = -ibc*5e5
let vbn_ua  = ibn*1e5
let vbcn_ua = icn*1e5
let t4_na   = it4*1e9/240
echo "vbp_ua = $&vbp_ua"
echo "vbcp_ua = $&vbcp_ua"
echo "vbc_ua = $&vbc_ua"
echo "vbn_ua = $&vbn_ua"
echo "vbcn_ua = $&vbcn_ua"
echo "t4_na = $&t4_na"
.endc
.end
