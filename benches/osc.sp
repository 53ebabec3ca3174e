* GAUQ osc bench: frequency, quadrature, spacing, duty and power at one code
* ----------------------------------------------------------------------------
* osc.sp  Whole macro at one code, kicked near its final amplitude
* ----------------------------------------------------------------------------

.include cells/gauq.spice

* ---- Settings ---------------------------------------------------------------
* fnom is a low estimate of the frequency at each code. The step follows it,
* scaled by temperature, and the run length follows the period measured in
* the run itself, so a corner or crossing of any speed gets its cycles.
.param code    = 16
.param fnom    = {1.4e6 + 0.214e6*code}
.csparam fnom   = {fnom}
.csparam tprobe = {3/(0.7*fnom)}
.csparam tlong  = {40/(0.7*fnom)}
.csparam vsupply = {vdd}

.include benches/static_harness.inc

.control
set num_threads=1
option method=gear reltol=1e-3 gmin=1e-10 rshunt=1e10
save v(xdut.i) v(xdut.q) v(ph0) v(ph90) v(ph180) v(ph270) i(vsup)

* Probe three periods of the slowest estimate, measure one period of I from
* the rises after the kick (which ends at 78 ns), then
* run on for nine more. A latch flip inside a long step stopped the
* run with "timestep too small", so the step is held to 2 ns at the low codes.
let fstep = fnom
if $temp lt 0
  let fstep = 0.75*fnom
end
if $temp gt 60
  let fstep = 1.3*fnom
end
let tmax = 1/(60*fstep)
if tmax gt 2e-9
  let tmax = 2e-9
end
stop when time > $&tprobe
tran $&tmax $&tlong 0 $&tmax
let imid = mean(v(xdut.i))
meas tran tfirst when v(xdut.i)=imid rise=1 td=100n
meas tran tsecond when v(xdut.i)=imid rise=2 td=100n
let tend = tprobe + 9*(tsecond - tfirst)
delete all
stop when time > $&tend
resume

* Power over the whole cycles after the probe
meas tran isup_avg avg i(vsup) from=$&tprobe to=$&tend
let power_uw = -isup_avg*vsupply*1e6
echo "power_uw = $&power_uw"
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(xdut.i) v(xdut.q) v(ph0) v(ph90) v(ph180) v(ph270)
.endc
.end
