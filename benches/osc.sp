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
* KLU in place of Sparse takes about 15 % off each run.
option method=gear reltol=1e-3 gmin=1e-10 rshunt=1e10 klu
save v(xdut.i) v(xdut.q) v(ph0) v(ph90) v(ph180) v(ph270) i(vsup)

* ---- Operating point --------------------------------------------------------
* With no oscillation each squarer's duty loop holds its comparator and
* inverters at mid-rail, a high-gain state where gmin and source stepping
* fail at some cold codes (ss_cold, code 0). The transient operating point
* that follows them then runs 4 us with steps of at most 0.5 ns. With a
* supply ramp in it the run stopped later with "timestep too small".
optran 1 1 1 0.5n 4u 0

* ---- Time step --------------------------------------------------------------
* 1/60 of the estimated period and at most 2 ns, because a latch flip of the
* earlier squarer inside a long step stopped the run with "timestep too small". Below 2.5 MHz the
* 2 ns cap gave up to 480 steps a period, so there the step is 1/200 of the
* estimated period. That is at least 130 steps of the real period, and it
* moved the spacings at code 0 by less than 0.3 degree.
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
if tmax lt 1/(200*fstep)
  let tmax = 1/(200*fstep)
end

* ---- Probe and run length ---------------------------------------------------
* Probe three periods of the slowest estimate, measure one period of I from
* the rises after the kick (which ends at 78 ns), then run on for nine more.
* The figures are taken over the last eight whole cycles. At the fast corners
* the kick has not settled there yet (ff_hot, code 31 still grows by 3 % a
* cycle), so a run cut to the cycles of the slowest corner moved the
* frequency by up to 3.6 % and the run length is left as it is.
stop when time > $&tprobe
tran $&tmax $&tlong 0 $&tmax
let imid = mean(v(xdut.i))
meas tran tfirst when v(xdut.i)=imid rise=1 td=100n
meas tran tsecond when v(xdut.i)=imid rise=2 td=100n
let tend = tprobe + 9*(tsecond - tfirst)
delete all
stop when time > $&tend
resume

* ---- Power over the whole cycles after the probe ---------------------------
meas tran isup_avg avg i(vsup) from=$&tprobe to=$&tend
let power_uw = -isup_avg*vsupply*1e6
echo "power_uw = $&power_uw"
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(xdut.i) v(xdut.q) v(ph0) v(ph90) v(ph180) v(ph270)
.endc
.end
