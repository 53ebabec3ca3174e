=====================================
GAUQ Crossings and Changes of State
=====================================

1 Crossings
===========

The specified ranges allow points that the four sign-off corners do not hold.
`make crossings` runs the shortest bench of each block once at five of them
(benches/crossings.toml): ss at 1.32 V and -40 C (ss_1v32_cold); ff and tt at
1.08 V and 105 C (ff_1v08_hot, tt_1v08_hot); ss with passives bcs at 1.08 V
and -40 C (ss_bcs_cold); ff with passives wcs at 1.32 V and 105 C
(ff_wcs_hot). The macro benches run at codes 0, 16 and 31.

The table below is from one run, `signoff run benches/crossings.toml -j 2`,
on commit a293884 on 2026-12-24 (1508 s of benches). The all-pass section was
simulated from Magic's extraction, with its units unmerged; the other blocks
from their schematics. Each cell gives the frequency, the quadrature error of
analog I and Q, the range of the four squared spacings and the envelope growth
of I. "Valid" is the number of cycles in the last run of cycles with all four
spacings within 85 to 95 degrees.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Crossing
     - Code 0
     - Code 16
     - Code 31
   * - ss_1v32_cold
     - 1.26 MHz, 0.39 deg, 82.2 to 97.7 deg, -0.16 %, valid 0
     - 0.23 deg, 83.6 to 102.3 deg, +0.07 %, valid 0
     - 7.06 MHz, 0.15 deg, 85.0 to 96.9 deg, -0.67 %, valid 0
   * - ff_1v08_hot
     - 2.69 MHz, 0.63 deg, 85.0 to 94.8 deg, -0.24 %, valid 0
     - 0.04 deg, 85.0 to 99.2 deg, +0.10 %, valid 0
     - 11.50 MHz, 0.81 deg, 87.1 to 97.1 deg, +1.61 %, valid 0
   * - tt_1v08_hot
     - 1.93 MHz, 0.93 deg, 84.8 to 94.2 deg, -0.71 %, valid 0
     - 0.72 deg, 85.4 to 96.9 deg, -0.09 %, valid 0
     - 9.69 MHz, 0.01 deg, 87.0 to 93.6 deg, -0.94 %, valid 12
   * - ss_bcs_cold
     - 1.58 MHz, 0.26 deg, 82.6 to 96.0 deg, -0.13 %, valid 0
     - 0.36 deg, 84.2 to 101.7 deg, +0.03 %, valid 0
     - 7.37 MHz, 1.23 deg, 85.0 to 100.3 deg, +0.20 %, valid 0
   * - ff_wcs_hot
     - 2.14 MHz, 0.92 deg, 85.5 to 95.1 deg, -0.63 %, valid 3
     - 0.75 deg, 86.6 to 95.6 deg, **-1.50 %**, valid 1
     - 10.05 MHz, 2.34 deg, 74.9 to 96.5 deg, **-17.5 %**, valid 0

The block benches at the same crossings: the conveyor's loop phase margin
(ddcc_loop) was 65.0 to 71.9 degrees (at least 60), the replica tracking error
(ddcc_dc) 2.1 to 6.0 mV (at most 10), the drawn section's 90-degree frequency
at code 31 (allpass) 7.82 to 12.90 MHz (at least 6), and the bias settled
within 1.22 us (at most 5).

Findings:

1. **The loop decays at ff_wcs_hot** (code 31 at -17.5 %/cycle, I at 10 mV and
   falling; code 16 at -1.5 %/cycle). This is a stop of the macro inside the
   specified range. Cause and attempts: note "Loop Gain at ff with Slow
   Passives". It was mended by returning C1 to a follower slice whose 1/gm
   follows the conveyors. Single osc runs with that slice (`signoff sim
   benches/crossings.toml osc --corner C --samples 0 --at code=N`) gave
   +0.52 %/cycle at ff_wcs_hot, code 31 (9.19 MHz, 87.4 mV), +0.58 % at
   tt_1v08_hot, code 31, -0.20 % at ss_1v32_cold, code 31, +0.18 % at
   ss_bcs_cold, code 31 and -0.01 % at ff_1v08_hot, code 0. The table above
   has not been rerun with it, nor with the duty-locked squarer.
2. **No crossing holds a run of valid cycles** except tt_1v08_hot at code 31:
   the squared spacings reach 82 to 102 degrees, the same squarer error that
   the sign-off corners show (spacing, function_corners and startup in
   signoff/pending).
3. The tuning rows hold at every crossing (code 0 at most 2.69 MHz, code 31 at
   least 7.06 MHz), as do the conveyor, section and bias rows.

2 Changes of state
==================

The recovery benches (benches/recover_code.sp, recover_en.sp, recover_vdd.sp)
run outside CI through `make recovery` (benches/recovery.toml) at the four
sign-off corners: a code step from 0 to 31 and from 31 to 0 while running, a
1 us low pulse on EN, and a 100 us supply ramp with EN tied high. Each must
give valid phases within 20 us. Their results are in section 2.1.

2.1 Results
-----------

One run, `signoff run benches/recovery.toml -j 3`, on commit 4564793 on
2026-12-24 (94 minutes of benches on a shared machine) (the all-pass section from Magic's extraction with its parallel
units merged). valid_us is the time from the event to the first cycle of the
run of valid cycles (all four spacings within 85 to 95 degrees) that ends the
record, at least four cycles long. The last column was read afterwards from
the same waveforms with the bench's own edge and spacing code and a window of
75 to 105 degrees in place of 85 to 95; it is not a bench figure, and only
shows whether the phases came back in order.

.. list-table::
   :header-rows: 1
   :widths: 22 14 30 34

   * - Case
     - Corner
     - valid_us (at most 20)
     - In order within 75 to 105 degrees from
   * - CODE 0 to 31 at 12 us
     - tt
     - 19.2
     - 0.23 us
   * - CODE 0 to 31
     - ss_cold, ff_hot, ss_hot
     - no valid run
     - 1.33, 0.13, 0.28 us
   * - CODE 31 to 0
     - tt, ss_cold, ff_hot, ss_hot
     - no valid run
     - 0.82, 0.96, 0.10, 0.67 us
   * - EN low for 1 us at 12 us, code 16
     - tt, ss_cold, ff_hot, ss_hot
     - no valid run
     - 5.67, 7.33, 3.42, 3.60 us
   * - VDD ramp over 100 us, EN high, code 16
     - tt, ss_cold, ff_hot, ss_hot
     - no valid run at tt, ss_cold and ss_hot; no figure at ff_hot (the run
       gave no waveform: it was stopped at signoff's 30-minute limit)
     - already in order 23.2, 7.3 and 17.2 us before the ramp ends (tt,
       ss_cold, ss_hot)

The loop itself recovers: after a code step the phases are back in order
within 1.4 us, after the EN pulse within 7.4 us, and during the supply ramp
before it ends. The requirement fails
because the squared spacings stay outside 85 to 95 degrees at most corners, the
same squarer error as in section 1 and in the sign-off run; it stands in
signoff/pending as recovery.

