* GAUQ osc bench: frequency, quadrature, spacing, duty and power at one code
* ----------------------------------------------------------------------------
* osc.sp  Whole macro at one code, run from EN until settled
* ----------------------------------------------------------------------------

.include cells/gauq.spice

* ---- Settings ---------------------------------------------------------------
* fnom is a low estimate of the frequency at each code. The step follows it,
* scaled by temperature, and the run length follows the period measured in
* the run itself, so a corner or crossing of any speed gets its cycles.
.param code    = 16
.param fnom    = {1.4e6 + 0.214e6*code}
.param ten     = 20n
.param tkick   = {ten}
.csparam fnom   = {fnom}
.csparam ten    = {ten}
.csparam vsupply = {vdd}

.include benches/static_harness.inc

.control
set num_threads=1
* KLU in place of Sparse takes about 15 % off each run.
option method=gear reltol=1e-3 gmin=1e-10 rshunt=1e10 klu
save v(xdut.i) v(xdut.q) v(ph0) v(ph90) v(ph180) v(ph270) i(vsup)

* ---- Time step --------------------------------------------------------------
* 1/60 of the estimated period and at most 2 ns, because a squarer edge inside
* a longer step stops the run with "timestep too small" at code 0. Below
* 2.5 MHz the 2 ns cap gave up to 480 steps a period, so there the step is
* 1/200 of the estimated period. That is at least 130 steps of the real
* period, and it moved the spacings at code 0 by less than 0.3 degree.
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

* ---- Run until settled ------------------------------------------------------
* The bias, amplitude, frequency and duty loops settle from EN at a pace that
* differs by corner, code and sample. The run goes on in steps of two periods
* until four periods of I near its end match four periods that start five and
* a half periods earlier: envelope within 0.3 % a cycle, frequency within
* 0.1 % and each squared duty within 0.3 %. The first check comes 0.5 us plus
* eleven estimated periods after EN, and at most sixteen steps follow it, so a
* loop that decays stops there and shows it. A check whose rises are not all
* found counts as unsettled.
let period = 1/(0.7*fstep)
let tend = ten + 0.5u + 11*period
let tlong = tend + 40*period
let settled = 0
let steps = 0
let imid = 0
stop when time > $&tend
tran $&tmax $&tlong 0 $&tmax
while steps lt 17
  let tstart1 = tend - 11*period
  let tstart2 = tend - 5.5*period
  meas tran imid avg v(xdut.i) from=$&tstart1 to=$&tend
  let ra1 = 0
  let rb1 = 0
  let ra2 = 0
  let rb2 = 0
  meas tran ra1 when v(xdut.i)=imid rise=1 td=$&tstart1
  meas tran rb1 when v(xdut.i)=imid rise=5 td=$&tstart1
  meas tran ra2 when v(xdut.i)=imid rise=1 td=$&tstart2
  meas tran rb2 when v(xdut.i)=imid rise=5 td=$&tstart2
  if ra1 gt 0 and rb1 gt ra1 and ra2 gt ra1 and rb2 gt ra2
    meas tran high1 max v(xdut.i) from=$&ra1 to=$&rb1
    meas tran low1 min v(xdut.i) from=$&ra1 to=$&rb1
    meas tran high2 max v(xdut.i) from=$&ra2 to=$&rb2
    meas tran low2 min v(xdut.i) from=$&ra2 to=$&rb2
    meas tran duty01 avg v(ph0) from=$&ra1 to=$&rb1
    meas tran duty02 avg v(ph0) from=$&ra2 to=$&rb2
    meas tran duty901 avg v(ph90) from=$&ra1 to=$&rb1
    meas tran duty902 avg v(ph90) from=$&ra2 to=$&rb2
    let period = (rb2 - ra2)/4
    let growth_pct = 100*((high2 - low2)/(high1 - low1) - 1)*period/(ra2 - ra1)
    let freq_pct = 100*((rb1 - ra1)/(rb2 - ra2) - 1)
    let duty0_pct = 100*(duty02 - duty01)/vsupply
    let duty90_pct = 100*(duty902 - duty901)/vsupply
    echo "settling check at $&tend s: envelope $&growth_pct, frequency $&freq_pct, duty $&duty0_pct and $&duty90_pct (%)"
    if abs(growth_pct) lt 0.3 and abs(freq_pct) lt 0.1 and abs(duty0_pct) lt 0.3 and abs(duty90_pct) lt 0.3
      let settled = 1
      break
    end
  end
  let tend = tend + 2*period
  let steps = steps + 1
  delete all
  stop when time > $&tend
  resume
end
echo "settle_steps = $&steps"
echo "settled = $&settled"

* ---- Power over the last four periods of I ---------------------------------
meas tran isup_avg avg i(vsup) from=$&ra2 to=$&rb2
let power_uw = -isup_avg*vsupply*1e6
echo "power_uw = $&power_uw"
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(xdut.i) v(xdut.q) v(ph0) v(ph90) v(ph180) v(ph270)
.endc
.end
