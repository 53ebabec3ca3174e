* GAUQ ddcc_dc bench: conveyor saturation margins over the input range
* ----------------------------------------------------------------------------
* ddcc_dc.sp  DC sweep of one conveyor over the signal range
* ----------------------------------------------------------------------------

* The conveyor sits as ddcc4 of the integrator, Y1 = Y2 = Y3 = VREF + VIN,
* with its X into a matched conveyor held at VREF. Every margin is Vds minus
* the model's own Vdsat (PSP vdss) of a device of the conveyor under test,
* worst over the sweep.
.param code = 16

* ---- Sweep range ------------------------------------------------------------
* The sweep covers the largest amplitude of I over all codes at the corner's
* temperature and supply (osc, code 31): 44.7 mV at ss_cold, 65.2 mV at tt,
* 84.7 mV at ss_hot and 98.1 mV at ff_hot.
.csparam vsupply = {vdd}

.include benches/bias_harness.inc

* ---- Conveyor and its load --------------------------------------------------
vin     yin    vref   dc 0
xdut    yin    yin    yin    x      vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc
xload   vref   vref   vref   x      vdd    vbp vbcp vbn vbcn tb t0 t1 t2 t3 t4 cb0 cb1 cb2 cb3 cb4 vdd 0 ddcc

* ---- Wire loads -------------------------------------------------------------
xwx     x        0    cparasitic c=5f
xwg     xdut.g   0    cparasitic c=3f
xwyf    xdut.yf  0    cparasitic c=2f
xwd     xdut.d   0    cparasitic c=3f
xwna    xdut.na  0    cparasitic c=2f
xwnb    xdut.nb  0    cparasitic c=2f

.control
set num_threads=1
option rshunt=1e12
save v(yin) v(vdd) v(x) v(xdut.yf) v(xdut.g) v(xdut.d)
save @n.xdut.xtail1.nsg13_lv_pmos[vds] @n.xdut.xtail1.nsg13_lv_pmos[vdss]
save @n.xdut.xtail2.nsg13_lv_pmos[vds] @n.xdut.xtail2.nsg13_lv_pmos[vdss]
save @n.xdut.xfa.nsg13_lv_nmos[vds]    @n.xdut.xfa.nsg13_lv_nmos[vdss]
save @n.xdut.xfb.nsg13_lv_nmos[vds]    @n.xdut.xfb.nsg13_lv_nmos[vdss]
save @n.xdut.xca.nsg13_lv_nmos[vds]    @n.xdut.xca.nsg13_lv_nmos[vdss]
save @n.xdut.xcb.nsg13_lv_nmos[vds]    @n.xdut.xcb.nsg13_lv_nmos[vdss]
save @n.xdut.xma.nsg13_lv_pmos[vds]    @n.xdut.xma.nsg13_lv_pmos[vdss]
save @n.xdut.xmb.nsg13_lv_pmos[vds]    @n.xdut.xmb.nsg13_lv_pmos[vdss]
save @n.xdut.xpca.nsg13_lv_pmos[vds]   @n.xdut.xpca.nsg13_lv_pmos[vdss]
save @n.xdut.xpcb.nsg13_lv_pmos[vds]   @n.xdut.xpcb.nsg13_lv_pmos[vdss]
save @n.xdut.xrep.nsg13_lv_nmos[vds]   @n.xdut.xrep.nsg13_lv_nmos[vdss]
save @n.xdut.xrsnk.nsg13_lv_nmos[vds]  @n.xdut.xrsnk.nsg13_lv_nmos[vdss]
save @n.xdut.xfb0.nsg13_lv_nmos[vds]   @n.xdut.xfb0.nsg13_lv_nmos[vdss]
save @n.xdut.xsb.nsg13_lv_nmos[vds]    @n.xdut.xsb.nsg13_lv_nmos[vdss]
let amp = 0.08
if $temp lt 0
  let amp = 0.06
end
if $temp gt 60
  let amp = 0.09
  if vsupply gt 1.3
    let amp = 0.1
  end
end
let lo = -amp
let hi = amp
let step = amp/10
dc vin $&lo $&hi $&step

* ---- Tracking ---------------------------------------------------------------
let track = (v(xdut.yf) - v(yin))*1e3
let track_err_mv = vecmax(track) - vecmin(track)
let offset_mv = mean(track)
echo "track_err_mv = $&track_err_mv"
echo "offset_mv = $&offset_mv"

* ---- Saturation margins -----------------------------------------------------
* PMOS drain-source voltages are negative in the model's sign, so each
* margin takes the magnitude.
let tail1 = abs(@n.xdut.xtail1.nsg13_lv_pmos[vds]) - @n.xdut.xtail1.nsg13_lv_pmos[vdss]
let tail2 = abs(@n.xdut.xtail2.nsg13_lv_pmos[vds]) - @n.xdut.xtail2.nsg13_lv_pmos[vdss]
let folda = @n.xdut.xfa.nsg13_lv_nmos[vds] - @n.xdut.xfa.nsg13_lv_nmos[vdss]
let foldb = @n.xdut.xfb.nsg13_lv_nmos[vds] - @n.xdut.xfb.nsg13_lv_nmos[vdss]
let casca = @n.xdut.xca.nsg13_lv_nmos[vds] - @n.xdut.xca.nsg13_lv_nmos[vdss]
let cascb = @n.xdut.xcb.nsg13_lv_nmos[vds] - @n.xdut.xcb.nsg13_lv_nmos[vdss]
let mirra = abs(@n.xdut.xma.nsg13_lv_pmos[vds]) - @n.xdut.xma.nsg13_lv_pmos[vdss]
let mirrb = abs(@n.xdut.xmb.nsg13_lv_pmos[vds]) - @n.xdut.xmb.nsg13_lv_pmos[vdss]
let pcasa = abs(@n.xdut.xpca.nsg13_lv_pmos[vds]) - @n.xdut.xpca.nsg13_lv_pmos[vdss]
let pcasb = abs(@n.xdut.xpcb.nsg13_lv_pmos[vds]) - @n.xdut.xpcb.nsg13_lv_pmos[vdss]
let rep = @n.xdut.xrep.nsg13_lv_nmos[vds] - @n.xdut.xrep.nsg13_lv_nmos[vdss]
let repsink = @n.xdut.xrsnk.nsg13_lv_nmos[vds] - @n.xdut.xrsnk.nsg13_lv_nmos[vdss]
let follower = @n.xdut.xfb0.nsg13_lv_nmos[vds] - @n.xdut.xfb0.nsg13_lv_nmos[vdss]
let sink = @n.xdut.xsb.nsg13_lv_nmos[vds] - @n.xdut.xsb.nsg13_lv_nmos[vdss]

* G stack: room above G for the PMOS mirror and cascode together.
let gstack = v(vdd) - v(xdut.g) - @n.xdut.xmb.nsg13_lv_pmos[vdss] - @n.xdut.xpcb.nsg13_lv_pmos[vdss]

let tail1_mv = vecmin(tail1)*1e3
let tail2_mv = vecmin(tail2)*1e3
let folda_mv = vecmin(folda)*1e3
let foldb_mv = vecmin(foldb)*1e3
let casca_mv = vecmin(casca)*1e3
let cascb_mv = vecmin(cascb)*1e3
let mirra_mv = vecmin(mirra)*1e3
let mirrb_mv = vecmin(mirrb)*1e3
let pcasa_mv = vecmin(pcasa)*1e3
let pcasb_mv = vecmin(pcasb)*1e3
let gstack_mv = vecmin(gstack)*1e3
let follower_mv = vecmin(follower)*1e3
let rep_mv = vecmin(rep)*1e3
let sink_mv = vecmin(sink)*1e3
let repsink_mv = vecmin(repsink)*1e3

echo "tail_sat_mv = $&tail1_mv"
echo "tail_sat_mv = $&tail2_mv"
echo "fold_sat_mv = $&folda_mv"
echo "fold_sat_mv = $&foldb_mv"
echo "cascode_sat_mv = $&casca_mv"
echo "cascode_sat_mv = $&cascb_mv"
echo "mirror_sat_mv = $&mirra_mv"
echo "mirror_sat_mv = $&mirrb_mv"
echo "pcascode_sat_mv = $&pcasa_mv"
echo "pcascode_sat_mv = $&pcasb_mv"
echo "g_stack_mv = $&gstack_mv"
echo "follower_sat_mv = $&follower_mv"
echo "follower_sat_mv = $&rep_mv"
echo "sink_sat_mv = $&sink_mv"
echo "sink_sat_mv = $&repsink_mv"

* ---- Z output ---------------------------------------------------------------
let dx = (v(xdut.d) - v(x))*1e3
let d_above_x_mv = vecmin(dx)
echo "d_above_x_mv = $&d_above_x_mv"
.endc
.end
