* GAUQ spectrum bench: harmonics of I at one code
* ----------------------------------------------------------------------------
* spectrum.sp  Long steady record of I for its harmonics
* ----------------------------------------------------------------------------

.include cells/gauq.spice

* ---- Settings ---------------------------------------------------------------
* fnom is a low estimate of the frequency at each code. The step follows it,
* scaled by temperature, and the run length follows the period measured in
* the run itself.
.param code    = 16
.param fnom    = {1.4e6 + 0.214e6*code}
.csparam fnom   = {fnom}
.csparam tprobe = {4.5/(0.7*fnom)}
.csparam tlong  = {60/(0.7*fnom)}

.include benches/static_harness.inc

.control
set num_threads=1
option method=gear reltol=1e-3 gmin=1e-10 rshunt=1e10
* Transient operating point with a supply ramp if stepping fails, as in osc
optran 1 1 1 0.5n 4u 0
save v(xdut.i)

* Probe at least four cycles at the slowest corner, with half a period to
* spare for the kick, measure the period of I from the rises after the kick
* (which ends at 78 ns),
* then run on for seventeen more. The step is held to 2 ns at the low codes,
* where a latch flip inside a long step stopped the run.
let fstep = fnom
if $temp lt 0
  let fstep = 0.75*fnom
end
if $temp gt 60
  let fstep = 1.3*fnom
end
let tmax = 1/(100*fstep)
if tmax gt 2e-9
  let tmax = 2e-9
end
stop when time > $&tprobe
tran $&tmax $&tlong 0 $&tmax
let imid = mean(v(xdut.i))
meas tran tfirst when v(xdut.i)=imid rise=1 td=100n
meas tran tthird when v(xdut.i)=imid rise=3 td=100n
let tend = tprobe + 17*(tthird - tfirst)/2
delete all
stop when time > $&tend
resume
set wr_singlescale
set wr_vecnames
wrdata spectrum.dat v(xdut.i)
.endc
.end
