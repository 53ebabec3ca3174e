* GAUQ zmirror bench: Z mirror gain and phase of one conveyor
* ----------------------------------------------------------------------------
* zmirror.sp  Z current against X current at one code
* ----------------------------------------------------------------------------

* The conveyor sits as ddcc5 of the integrator: its X meets a matched
* conveyor held at VREF, and its Z feeds a node held at VREF, where C2 sits
* in the macro. The signal enters at Y1 = Y2 = Y3. alpha_z is the Z current
* over the X current at 10 kHz, and its phase is taken at the running
* frequency estimated from the two X resistances and the loop capacitors.
.param code = 16

* ---- Loop capacitors --------------------------------------------------------
* C1 and C2 with their node loads, as in the all-pass section and integrator.
.csparam cloop1 = 0.9e-12
.csparam cloop2 = 0.77e-12

.include benches/bias_harness.inc

* ---- Conveyor and its load --------------------------------------------------
vac     yac    vref   dc 0 ac 1
ry      yac    yin    1k
xdut    yin    yin    yin    xd     zd     vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
vmx     xd     x      dc 0
xload   vref   vref   vref   x      vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
* The Z node is held at a copy of VREF, so the Z current never reaches the
* high-impedance VREF line.
ezref   zref   0      vref   0      1
vmz     zd     zref   dc 0

* ---- Wire loads -------------------------------------------------------------
xwx     x        0    cparasitic c=5f
xwz     zd       0    cparasitic c=15f
xwg     xdut.g   0    cparasitic c=3f
xwyf    xdut.yf  0    cparasitic c=2f
xwd     xdut.d   0    cparasitic c=3f
xwna    xdut.na  0    cparasitic c=2f
xwnb    xdut.nb  0    cparasitic c=2f

.control
set num_threads=1
option rshunt=1e12
ac dec 40 10k 100meg

* ---- Gain and running frequency ---------------------------------------------
let alpha = i(vmz)/i(vmx)
let alphamag = abs(alpha)
let alphadeg = 180/pi*cph(alpha)
let rxsum = abs(v(yin)/i(vmx))
let alpha_z = alphamag[0]
let rx_kohm = rxsum[0]/1e3
let frun = 1/(2*pi*rxsum[0]*sqrt(cloop1*cloop2))
let frun_mhz = frun/1e6
meas ac alpha_deg find alphadeg at=$&frun
echo "alpha_z = $&alpha_z"
echo "alpha_deg = $&alpha_deg"
echo "rx_kohm = $&rx_kohm"
echo "frun_mhz = $&frun_mhz"
.endc
.end
