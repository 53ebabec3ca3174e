* GAUQ zmirror bench: Z mirror gain and phase of one conveyor
* ----------------------------------------------------------------------------
* zmirror.sp  Z current against X current at one code
* ----------------------------------------------------------------------------

* The conveyor sits as ddcc5 of the integrator: its X meets a matched
* conveyor held at VREF, and its Z feeds a node held at VREF, where C2 sits
* in the macro. The signal enters at Y1 = Y2 = Y3. alpha_z is the Z current
* over the X current at 10 kHz, and its phase is taken at the running
* frequency estimated from the two X resistances and the loop capacitors.
*
* In the loop the Z node of ddcc2 and ddcc5 is a capacitor node, so its DC
* current is zero and the follower carries the Z sink current over alpha_z
* whatever the offsets. The input is therefore offset at DC until the Z
* current is nulled. Held at VREF instead, the two followers split the
* junction current by their offsets (0.15 to 1.52 of the sink at tt, code 0,
* 30 samples, where ddcc2 and ddcc5 carry 0.72 to 1.14 in the macro), and
* the split moves the reading through the X sinks' output conductance.
.param code = 16

* ---- Loop capacitors --------------------------------------------------------
* C1 and C2 with their node loads, as in the all-pass section and integrator.
.csparam cloop1 = 0.9e-12
.csparam cloop2 = 0.77e-12

.include benches/bias_harness.inc

* ---- Conveyor and its load --------------------------------------------------
vac     yac    yoff   dc 0 ac 1
voff    yoff   vref   dc 0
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

* ---- DC null of the Z current -----------------------------------------------
* Secant steps on the input offset. Each step is a plain operating point, so
* no servo element has to converge inside one solution.
op
let iz = i(vmz)
set iz0 = "$&iz"
set voff0 = 0
set voff1 = 0.005
alter voff dc = 0.005
op
let iz = i(vmz)
set iz1 = "$&iz"
repeat 12
  let step = $voff1 - $voff0
  if abs(iz) lt 1e-11 or abs(step) lt 1e-9
    break
  end
  let vnext = $voff1 - $iz1*step/($iz1 - $iz0)
  set voff0 = "$voff1"
  set iz0 = "$iz1"
  set voff1 = "$&vnext"
  alter voff dc = $&vnext
  op
  let iz = i(vmz)
  set iz1 = "$&iz"
end
let z_residual_na = iz*1e9
let y_offset_mv = $voff1*1e3
echo "z_residual_na = $&z_residual_na"
echo "y_offset_mv = $&y_offset_mv"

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
