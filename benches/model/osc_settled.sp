* GAUQ model bench: whole macro at one code, run until its envelope settles
* ----------------------------------------------------------------------------
* osc_settled.sp  Transistor run of the model bench
* ----------------------------------------------------------------------------
* run_model.sh puts the corner's header, its cell netlists and kick.param
* (the model's amplitude of I, kick_v) ahead of this deck.

.include cells/gauq.spice

* ---- Settings ---------------------------------------------------------------
* As the osc bench: fnom is a low estimate of the frequency at each code.
.param fnom    = {1.4e6 + 0.214e6*code}
.csparam fnom   = {fnom}
.csparam tprobe = {3/(0.7*fnom)}
.csparam tlong  = {400/(0.7*fnom)}

.include benches/static_harness.inc

* ---- Kick to the model's amplitude ------------------------------------------
* The harness kicks I to about the amplitude of the osc bench's estimate,
* which undershoots at the cold corner (ss_cold, code 0 still grew by 6 % a
* cycle after 12 cycles). A second source adds charge into I so that it
* starts near the model's amplitude, taking 0.75 pF at I.
bkick2  0      xdut.i i = ({0.75p*kick_v/58n} - {(0.7u + 0.3u*code/31)/300.15}*(temper + 273.15))*v(kick)

.control
set num_threads=1
option method=gear reltol=1e-3 gmin=1e-10 rshunt=1e10 klu
save v(xdut.i) v(xdut.q) v(ph0) v(ph90) v(ph180) v(ph270)

* ---- Operating point --------------------------------------------------------
* The same transient fallback as the osc bench
optran 1 1 1 0.5n 4u 0

* ---- Time step --------------------------------------------------------------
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

* ---- Probe the period -------------------------------------------------------
stop when time > $&tprobe
tran $&tmax $&tlong 0 $&tmax
let imid = mean(v(xdut.i))
meas tran tfirst when v(xdut.i)=imid rise=1 td=100n
meas tran tsecond when v(xdut.i)=imid rise=2 td=100n
let period = tsecond - tfirst

* ---- Run in steps of four periods until the envelope settles -----------------
* Each step compares the swing of I over its last eight periods with the
* eight before. At most six steps are run after the first sixteen periods.
let tend = tprobe + 16*period
let settled = 0
let steps = 0
while steps lt 7
  delete all
  stop when time > $&tend
  resume
  let t1 = tend - 16*period
  let t2 = tend - 8*period
  meas tran high1 max v(xdut.i) from=$&t1 to=$&t2
  meas tran low1 min v(xdut.i) from=$&t1 to=$&t2
  meas tran high2 max v(xdut.i) from=$&t2 to=$&tend
  meas tran low2 min v(xdut.i) from=$&t2 to=$&tend
  let growth_pct = 12.5*((high2 - low2)/(high1 - low1) - 1)
  if abs(growth_pct) lt 0.3
    let settled = 1
    break
  end
  let tend = tend + 4*period
  let steps = steps + 1
end
echo "settle_growth_pct = $&growth_pct"
echo "settled = $&settled"

set wr_singlescale
set wr_vecnames
wrdata osc.dat v(xdut.i) v(xdut.q) v(ph0) v(ph90) v(ph180) v(ph270)
.endc
.end
