* GAUQ spectrum bench: harmonics of I at one code
* ----------------------------------------------------------------------------
* spectrum.sp  Long steady record of I for its harmonics
* ----------------------------------------------------------------------------

.include cells/gauq.spice

* ---- Settings ---------------------------------------------------------------
* The run is timed from an estimate of the frequency at the corner's supply,
* set 10 % low, so about 18 whole cycles fall in the written window.
.param code   = 16
.param fcorner = {vdd < 1.1 ? 0.7 : (vdd > 1.3 ? 1.35 : 1.0)}
.param fest   = {fcorner*(1.4e6 + 0.214e6*code)}
.csparam tper = {1/fest}

.include benches/static_harness.inc

.control
set num_threads=1
option method=gear reltol=1e-3 gmin=1e-10 rshunt=1e10
let tstep = tper/150
let tstart = 3*tper
let tstop = 22*tper
* A latch flip inside a long step stopped the run with "timestep too
* small", so the step is held to 2 ns at the low codes.
let tmax = 2e-9
if tstep lt tmax
  let tmax = tstep
end
tran $&tstep $&tstop $&tstart $&tmax
set wr_singlescale
set wr_vecnames
wrdata spectrum.dat v(xdut.i)
.endc
.end
