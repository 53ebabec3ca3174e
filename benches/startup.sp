* GAUQ startup bench: squared phases valid after enable
* ----------------------------------------------------------------------------
* startup.sp  EN after the supply, then the first valid cycles
* ----------------------------------------------------------------------------

.include cells/gauq.spice

.param code = 0
.param fnom = {1.4e6 + 0.214e6*code}
.csparam fnom = {fnom}

* ---- Supplies ---------------------------------------------------------------
* VDD is up at the operating point, through 2 Ohm, with EN low. EN rises at
* 1 us.
vsup    vsup   0      {vdd}
rsup    vsup   vdd    2
cdec    vdd    0      200p
vio     vio    0      {vdd}

* ---- EN and CODE levels -----------------------------------------------------
ven     enr    0      pwl(0 0 1u 0 1.02u {vdd})
vc4     c4r    0      {vdd*(floor(code/16) - 2*floor(code/32))}
vc3     c3r    0      {vdd*(floor(code/8)  - 2*floor(code/16))}
vc2     c2r    0      {vdd*(floor(code/4)  - 2*floor(code/8))}
vc1     c1r    0      {vdd*(floor(code/2)  - 2*floor(code/4))}
vc0     c0r    0      {vdd*(code           - 2*floor(code/2))}

.include benches/macro_loads.inc

.control
set num_threads=1
* No rshunt: it would give the start-up nodes a path to ground.
option method=gear reltol=1e-3 gmin=1e-10
save v(en) v(ph0) v(ph90) v(ph180) v(ph270)

* ---- Time step --------------------------------------------------------------
* 2 ns, because a latch flip of the earlier squarer inside a long step stopped the run with "timestep
* too small". fnom is a low estimate of the frequency, scaled by temperature
* as in osc. Below 2.5 MHz the step is 1/200 of its period, where 2 ns gave
* up to 480 steps a period.
let fstep = fnom
if $temp lt 0
  let fstep = 0.75*fnom
end
if $temp gt 60
  let fstep = 1.3*fnom
end
let tmax = 2e-9
if tmax lt 1/(200*fstep)
  let tmax = 1/(200*fstep)
end

* The run ends 20 us after EN, at the limit, so a later start gives no figure.
tran $&tmax 21u 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(en) v(ph0) v(ph90) v(ph180) v(ph270)
.endc
.end
