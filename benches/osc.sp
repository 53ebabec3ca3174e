* GAUQ osc bench: frequency, quadrature, spacing, duty and power at one code
* ----------------------------------------------------------------------------
* osc.sp  Whole macro at one code, kicked near its final amplitude
* ----------------------------------------------------------------------------

.include cells/gauq.spice

* ---- Settings ---------------------------------------------------------------
* The run is timed from an estimate of the frequency at the corner's supply,
* set 10 % low, so about 12 whole cycles fall in the written window.
.param code   = 16
.param fcorner = {vdd < 1.1 ? 0.7 : (vdd > 1.3 ? 1.35 : 1.0)}
.param fest   = {fcorner*(1.4e6 + 0.214e6*code)}
.csparam tper = {1/fest}
.csparam vsupply = {vdd}

.include benches/static_harness.inc

.control
set num_threads=1
option method=gear reltol=1e-3 gmin=1e-10 rshunt=1e10
let tstep = tper/150
let tstart = 3*tper
let tstop = 15*tper
* A latch flip inside a long step stopped the run with "timestep too
* small", so the step is held to 2 ns at the low codes.
let tmax = 2e-9
if tstep lt tmax
  let tmax = tstep
end
tran $&tstep $&tstop $&tstart $&tmax
let isup = -i(vsup)
meas tran isup_avg avg isup
let power_uw = isup_avg*vsupply*1e6
echo "power_uw = $&power_uw"
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(xdut.i) v(xdut.q) v(ph0) v(ph90) v(ph180) v(ph270)
.endc
.end
