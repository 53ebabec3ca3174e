=============================
GAUQ Design Review Findings
=============================

1 Scope
=======

The plan of the macro was reviewed against the specification before any
circuit was designed, by hand calculation and without simulation. The plan was
then fixed. Each finding below gives the failing case, its severity, the fix
and the test or run that covers it. A second review of the plan added the
cases of the test logic (T1, T2), and the first circuit added R12 and R13. The
first circuit was then reviewed against its netlists, its sign-off run and
runs of its benches at the crossings of the specified ranges, which added R14
to R24. The run of `make crossings` on the drawn section added R25. The
circuit after the corners work was reviewed against a clean-clone sign-off
run, its mismatch samples read one by one and runs at crossings and changes
of state outside CI, which added R26 to R31.

2 Findings
==========

The table lists every finding. "Present" means the covering bench or row is
in signoff/gauq.toml and runs in CI. "To come" means the covering part is not
built yet and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single class-A follower as the integrator's R rectifies, so the means
       of I and Q sit A/8 to A/3 above VREF, and squarers at VREF give
       spacings of 90 +/- 14 to 40 degrees.
     - serious
     - Integrator R made of two matched X terminals (ddcc4, ddcc5). Each
       squarer's duty loop moves its switching point until its output is high
       for half the period, which removes the shift of the means.
     - osc spacing_deg and duty_pct at every code and corner, and
       spacing_mismatch (present)
   * - R2
     - With a single-follower integrator the even harmonics of I reach
       -16 dBc at an excess gain of 1.05.
     - serious
     - Symmetric R in both sections, excess gain budgeted at 1.08 to 1.15.
     - spectrum at tt (locked row harmonics) and at ss_cold and ff_hot
       (row harmonics_corners) (present)
   * - R3
     - The conveyor's G node is a drain of the input pairs, which leave
       triode at every Q minimum at ss_cold and ff_hot.
     - serious
     - Pairs folded into a cascoded mirror load, Vth = signal wired as
       Y1 = Y2 = Y3.
     - ddcc_loop at codes 0 and 31 at every corner, the ddcc_dc sweep over
       VREF +/- 100 mV with rows ddcc_fold_margin, ddcc_mirror_margin,
       ddcc_g_headroom, ddcc_x_window, ddcc_follower_window and
       ddcc_tracking, and osc at ss_cold (present)
   * - R4
     - Fixed follower sizes make the amplitude grow with the inversion level
       from 80 mV at code 0 to 160 to 200 mV at code 31.
     - serious
     - Follower and sink slices switched by the code, so the inversion level
       is the same at every code (see R12 for how the followers are
       switched).
     - osc amp_i_mv at every code, rows amplitude_tt, amplitude_ss_cold and
       amplitude_ff_hot, each a window of +/- 20 % around the corner's own
       code-16 value (present); amplitude_ss_hot (present, missed in single osc runs with the extracted section)
   * - R5
     - rppd, cmim and temperature move f by up to +21.8 %, so code 0 at
       ff_hot leaves 2.7 % against 3.0 MHz.
     - serious
     - f(0) at most 2.2 MHz and f(31) at least 7.9 MHz at tt, constant-gm
       bias at the followers' inversion level. As built, f(0) is 1.72 MHz
       and f(31) is 9.18 MHz at tt (single osc runs with the extracted section).
     - tune_low and tune_high at every corner (present)
   * - R6
     - ddcc4's lag plus the integrator's loss exceed 3 degrees of quadrature
       error.
     - serious
     - Signed budget of lag minus loss. The lag is cancelled by a lead zero
       (rppd in series with C2).
     - quadrature at every code and corner (present). ddcc_loop prints f_u
       (fu_mhz), which no row judges.
   * - R7
     - Under mismatch a nominal error of 2 degrees, 0.5 ns of squarer skew
       and 1.5 mV of offset leave the 60 spacing draws of 30 samples almost
       sure to fail.
     - serious
     - Nominal error + skew + 3.3 sigma within 5 degrees: skew at most
       0.2 ns and offset sigma at most 0.9 mV per squarer. Mean-referenced
       squarers remove the DC offsets of the conveyors and Z mirrors.
     - spacing_mismatch, 30 samples at tt, code 16 (present, failing)
   * - R8
     - A model built on small-signal tau1 with a hard current limit runs 4
       to 8 % fast.
     - serious
     - The model takes each follower pair's current from a DC sweep at the
       corner and code.
     - model_agreement at codes 0, 16 and 31, with the amplitude error
       printed beside it (present, failing at 6 of 12 runs, note "Model
       Agreement")
   * - R9
     - The test logic passes with PH90 stuck, passes a dead oscillator with
       lim_lo = 0, and a wrapping count can land inside the limits.
     - moderate
     - PH90 checked on both PH0 edges, each kind of check must have run,
       count at least max(lim_lo, 1), saturating count.
     - logic bench cases: PH90 stuck low and high, reversed order, a dead
       oscillator with lim_lo = 0, limits at their ends (present)
   * - R10
     - 96 quadrature runs, 30 samples and the start-up runs at 1 to 2
       minutes each exceed the 30-minute CI aim.
     - moderate
     - osc kicked near its final amplitude, about 12 measured cycles, time
       step tied to the period, reltol = 1e-3.
     - CI wall time and the slowest benches in the README (present)
   * - R11
     - Feeding ddcc4 from the fixed bias line may not move the frequency, so
       the model fault would not be caught.
     - moderate
     - The model fault is any top-level slip that moves the transistors'
       frequency by more than 3 % while the loop runs.
     - the model [[fault]] entry: Q's wire load typed as 150 fF, 9.3 %
       slower at tt, code 16 (present)
   * - R12
     - Gate-switched follower slices change the load on G from 55 to 86
       units over the code, so the replica loop's delay and the loop's
       excess gain change with the code. At tt the amplitude of I rose from
       61 mV (code 0) to 133 mV (code 31).
     - serious
     - Follower slices are enabled at their drains and every gate stays on
       G, so the delay is the same at every code. A series rppd with C1
       cancels the all-pass section's delay in the excess gain.
     - rows amplitude_tt and amplitude_ff_hot, quadrature (present)
   * - R13
     - The Z mirrors are small PMOS devices in weak inversion, so their
       current ratio mismatches by several percent, and rho = C1 az5 / (C2
       az2) with it. In the first spacing_mismatch run (30 samples at tt,
       code 16) the loop decayed in 9 samples.
     - serious
     - Not fixed. Three Z mirror designs were tried (note "Z Mirror
       Matching", see R18), and none met a sigma of 2 % with its pole ten
       times above the running frequency.
     - spacing_mismatch and loop_growth_mismatch (present, failing), zmirror
       with row zmirror_matching (present, failing)
   * - R14
     - At 1.08 V and 105 C the loop stops at every process corner. The
       conveyor's tracking error reaches 37 to 69 mV at code 31, because the
       PTAT VREF (0.5 V hot) drives G into the PMOS cascode.
     - serious
     - VREF from four rppd and one rhigh (0.19 V at ss_cold, 0.25 V at tt,
       0.30 V at ff_hot), wider tails, fold sinks, mirror and cascodes, and
       sink units of 0.6u/3u. A fourth locked corner, ss_hot.
     - every row at ss_hot, ddcc_dc at every corner (present). The
       saturation margins at ss_hot stay short of 40 mV (rows failing).
   * - R15
     - The squarer offset is 15.6 mV sigma against 44 to 78 mV of
       amplitude, so the spacing under mismatch spreads by about 15 degrees.
     - serious
     - Duty-locked squarer, third cut (note "Duty-Locked Squarer, First to
       Third Cuts"): a preamplifier whose load stays below latching, a trim
       pair in parallel with the input pair, and a charge pump steered by
       OUT and OUTB into a lossy integrator. The pump current follows the
       code, so the correction per cycle holds over the codes. The loop
       removes every static offset; the delay's change with mismatch
       remains.
     - squarer_offset, squarer_skew, squarer_duty, squarer_settling,
       spacing_mismatch (present)
   * - R16
     - A slow duty loop needs 5 to 10 us to remove the offset, and "valid"
       accepted spacings of 45 to 135 degrees, so start-up could not show it.
     - serious
     - A cycle is valid only when all four spacings lie within 85 to 95
       degrees. The osc bench still starts from its operating point with EN
       high, because a run from EN would cost about three times the CI time.
       With no oscillation the duty loops hold their comparators balanced,
       so the operating point starts with the offsets already trimmed.
     - startup and valid_cycles with the new definition, and the recovery
       runs of `make recovery` (present)
   * - R17
     - A third harmonic of Q moves both its edges without changing its
       duty, by 1.2 to 2.4 degrees.
     - moderate
     - osc prints spacing_excess_deg, the squared spacing less the analog
       one, so the squarers' share is seen at every code and corner. With
       the duty loop in place Q's edges lagged I's by 2 to 5 degrees, so
       I's squarer takes about 1/28 of Q on an extra input device, which
       delays I's edges by about 3 degrees at every code.
     - osc spacing_excess_deg, spacing, spacing_mismatch (present)
   * - R18
     - A Z mirror large enough to match puts a pole near 10 to 30 times f,
       a lag that a fixed zero cancels at one code only.
     - serious
     - Not fixed. A 3u/2u mirror lagged 5.6 to 15.7 degrees and a buffered
       mirror 2.4 to 8.2 degrees. The first-cut mirror stays.
     - zmirror prints alpha_z and its phase at the running frequency, row
       zmirror_matching (present, failing); quadrature (present)
   * - R19
     - The drawn section's first row (f90 at code 16 within 3 to 6 MHz) has
       a spread over corners wider than the band.
     - serious
     - The row holds f90 at code 31 to at least 6 MHz.
     - allpass_top in signoff/allpass.toml (present, met: 6.60 MHz worst at ss_cold)
   * - R20
     - A loop with rho near 0.98 still shows valid cycles after the kick,
       and startup set rshunt.
     - serious
     - osc prints env_growth_pct, the fitted change of I's swing per cycle
       over the last eight cycles. startup runs without rshunt.
     - loop_growth at every code and corner and loop_growth_mismatch over
       30 samples, both at least -1 % per cycle (present)
   * - R21
     - osc timed its run from the supply alone and gave no figure at ss,
       1.32 V and -40 C. The squarer bench took its input mean from the
       supply.
     - moderate
     - osc and spectrum measure the period in the run and take the last 8
       and 16 cycles. The squarer bench runs about the real VREF.
     - `make crossings` (present)
   * - R22
     - Wire loads were missing on G, YF, D, NA, NB and on the code and
       cascode bias lines.
     - moderate
     - Estimated loads on the inner nodes of ddcc4 and ddcc5 by
       hierarchical name and on every bias and code line. The all-pass
       section carries its extracted wiring.
     - ddcc_stability and quadrature with the loads (present)
   * - R23
     - The conveyor margin rows held raw drain voltages, read partly on the
       load conveyor.
     - moderate
     - Margins are Vds less the model's Vdsat on the device under test,
       including its own follower.
     - ddcc_fold_margin, ddcc_mirror_margin, ddcc_x_window,
       ddcc_follower_window, ddcc_g_headroom and the cascode and input-range
       rows (present, failing at ss_hot)
   * - R24
     - The squarer's input buffer and the duty loop are feedback loops
       whose stability is not shown.
     - moderate
     - The third cut has no input buffer. The squarer bench steps the duty
       loop with a second harmonic and reads its phase margin from the
       overshoot of the trim.
     - squarer_stability at every corner (present)
   * - R25
     - At ff, 1.32 V and 105 C with passives wcs (a crossing that no
       sign-off corner holds) the loop decays by 17.5 % a cycle at code 31
       and 1.5 % at code 16, so the macro stops. R1z, the rppd in series
       with C1, gives the lead that cancels the drawn conveyors' lag, and
       it is largest at wcs and 105 C where the fast conveyors need the
       least.
     - serious
     - C1 returns to the source of a follower slice of 46 conveyor X-stage
       units instead of through R1z to VSS, so the lead resistor is the
       slice's 1/gm and follows Rx over process and temperature. The slice's
       gate sits on a stack to VSS, so the return does not follow VDD (row
       allpass_supply). A shorter rppd and an rppd with an rhigh share had
       each moved the failure to another corner (note "Loop Gain at ff with
       Slow Passives"). The larger amplitude at ff_hot costs the project's
       harmonic row there (-24.47 dBc against -25).
     - osc at ff_wcs_hot, codes 16 and 31, with the slice (single runs
       through benches/crossings.toml, +0.09 and +0.52 %/cycle); the whole
       of `make crossings` has not been rerun
   * - R26
     - The Z mirrors spread rho (sigma of alpha_z 6.3 % at code 0 and 3.4 %
       at code 31). At tt, code 16 the 30 samples spread I over 57 to 143 mV
       and the frequency over 3.78 to 5.80 MHz, and the analog quadrature
       error reaches 32.6 degrees in one sample and 7 to 10 degrees in three
       more, so the spacing misses follow.
     - serious
     - sigma(alpha_z) at most 1.2 % a conveyor with the mirror gates
       buffered off D and the remaining pole cancelled by a zero that tracks
       the code; rho at 3.3 sigma low at least 1 + 0.56 (nominal rho - 1).
       Ten attempts are in the note "Z Mirror Matching and Pole". Buffered
       pairs matched to 0.6 to 1.3 % at code 0, but their D loop rang or
       lagged by 6 to 48 degrees, because a pair matched to 1 % at the
       tuning current has a transit frequency of only 4 to 11 times the
       running frequency. The zmirror bench now nulls the Z current at DC,
       as the loop's capacitor nodes do.
     - zmirror_matching at 0.012, amplitude_mismatch, quadrature_mismatch
       and loop_growth_mismatch in every sample (present, the first three
       unmet and in signoff/pending)
   * - R27
     - The duty loops cannot see a shift of both edges of one channel. Q's
       edges lag by 3.5 to 4.4 degrees, and the two squarers' delays differ
       by up to 4.4 ns under mismatch.
     - serious
     - Quadrature servo on XOR(PH0, PH90), its correction split between
       both squarers, and a faster squarer (R30).
     - spacing, spacing_mismatch, and the squarer bench with Q lagging by
       0, 5 and 10 degrees (to come)
   * - R28
     - A servo pump that follows the code has the same gain a cycle at every
       frequency, so it cannot both settle at 1 MHz and keep its margin at
       10.9 MHz. The duty loops' ripple moves both edges of a channel by
       about 7 degrees at 1 MHz.
     - serious
     - The servo's pump runs from a fixed bias line (crossover near 100 kHz,
       ripple pole near 0.5 MHz). The duty loops' edge bias at the lowest
       frequency is counted as a channel delay.
     - servo phase margin and settling at the lowest and highest running
       frequency of each corner (to come)
   * - R29
     - The spacing budget did not add up: a trip error moves a spacing by
       sqrt(2) delta/A in sigma, and a lossy servo integrator holds a
       standing XOR error near 0.5 %.
     - moderate
     - Residual trip error at most 0.9 % of the amplitude, servo integrator
       leak at most 0.5 %, one table of every spacing term in the notes.
     - the spacing budget table with spacing_mismatch (to come)
   * - R30
     - The squarer load's cross-coupled ratio of 0.75 reaches a loop gain
       of 1 at 2.7 sigma, and a load near latching slows one edge, the heavy
       tail of the I-to-Q skew.
     - serious
     - Cross-coupled ratio about 0.55 a side, so the loop gain stays at or
       below 0.8 at 3.3 sigma, and a mean delay of at most 5 ns.
     - the squarer bench printing the load's loop gain in every sample
       (to come)
   * - R31
     - The duty loops rest at mid-rail at DC, a high-gain state. 6 of 128
       osc runs, 4 of 30 samples and one startup run found no operating
       point even with a transient fallback, and ss at 1.32 V and -40 C,
       code 31 failed too.
     - serious
     - Every bench finds its operating point with EN low, where the bias,
       the conveyors and both squarers are off and each duty integrator
       holds no charge, then raises EN. osc, spectrum and the model's
       transistor run go on from EN until the envelope, frequency and
       duties settle, at most a fixed number of steps. The transient
       fallback is removed.
     - every osc, spectrum and startup run at every code, corner and sample
       (present). In the CI run of commit 7766ce0 every osc and spectrum run
       and seven of the eight startup runs gave their figures; the startup
       run at ff_hot, code 0 never becomes valid, because a spacing sits near
       95 degrees there. ss at 1.32 V and -40 C, code 31: osc single run,
       6.84 MHz and 0.33 degree
   * - R32
     - Figures assume ddcc4 and ddcc5 with the schematic's inner wiring.
       With the drawn cell there, quadrature and tune_high fail.
     - moderate
     - Datasheet and README state this and that ddcc_stability is
       schematic only.
     - datasheet sections 5.1 and 5.2, no bench
   * - T1
     - A repeated production test can return the previous result: with PH0
       stopped, stale counts and check flags survive a new test_en pulse.
     - serious
     - test_en low clears every result and all PH0-clocked state
       asynchronously, and its rise starts a new run.
     - logic bench case: a passing run followed by one with PH0 stopped
       (present)
   * - T2
     - A saturated edge count passes when lim_hi is 4095, so a part 50 %
       fast passes.
     - serious
     - A sticky overflow flag, set by an edge at count 4095, forces pass
       low.
     - logic bench case with lim_hi = 4095 and a window that passes 4095
       edges (present)
