==================================
GAUQ Quadrature Clock Macro
==================================

1 Description
=============

GAUQ gives an interleaved buck controller four clock phases, PH0, PH90, PH180
and PH270, between 3 and 6 MHz. A current-tuned quadrature oscillator forms
analog I and Q, and two continuous-time comparators square them. The macro is
built from IHP SG13G2 sg13_lv devices and runs from 1.08 to 1.32 V between
-40 and 105 C. A static 5-bit code sets the frequency, and EN powers the
macro up and down.

The oscillator is a loop of two sections built from one differential
difference current conveyor cell (ddcc). The X terminal of a conveyor is a
voltage source Vth = Y1 - Y2 + Y3 behind Rx, the 1/gm of a class-A NMOS
follower in weak inversion. A first-order all-pass section turns I into Q, and
an inverting integrator turns Q back into I:

.. code-block:: text

   Q = I (1 - s tau1) / (1 + s tau1)     tau1 = C1 (Rx2 + Rx3) / az
   I = -(Q - VREF) / (s tau2)            tau2 = C2 (Rx4 + Rx5) / az
   f0 = 1 / (2 pi sqrt(tau1 tau2))       rho = tau1 / tau2 > 1 starts the loop

Both sections drive their capacitor through two matched X terminals in series
with a Z copy of the current, so rho is a ratio of matched parts at every code
and corner, and the two followers in series limit the amplitude symmetrically.
The topology follows section 5 of "A Quadrature Oscillator Based on a New
'Optimized DDCC' All-Pass Filter" and the oscillator section of "Voltage Type
First Order All-Pass Filter Employing Fully Differential Current Feedback
Operational Amplifier and Quadrature Oscillator".

2 Pins
======

The macro has the pins below. Digital inputs are static and swing from VSS to
VDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - EN
     - input
     - High runs the macro. Low turns every current off and holds all four
       phases low.
   * - CODE4 to CODE0
     - input
     - Tuning code. The tuning current is I_u (6 + CODE).
   * - PH0, PH180
     - output
     - Squared I and its complement
   * - PH90, PH270
     - output
     - Squared Q and its complement. PH90 rises a quarter period after PH0.

3 Operation
===========

3.1 Conveyor
------------

Each ddcc has two PMOS differential pairs (Y1 against Y2, Y3 against the
replica output YF) folded into a cascoded mirror, so the output node G is not
a pair drain. G drives a fixed replica follower of 44 units, whose source YF
closes the loop, and the main follower at X. The main follower is 6 units plus
binary slices of 1 to 16 units at 0.1 uA each. Slices are enabled at their
drains by PMOS switches (CB0 to CB4, active low), while every gate stays on G.
The follower's inversion level and the load on G are therefore the same at
every code. The X sinks and an equal Z sink are unit devices switched at their
gates by the tuning lines TB and T0 to T4. Z is a PMOS copy of the follower
current less the Z sink.

Vth = signal is formed with Y1 = Y2 = Y3 = signal in ddcc2 to ddcc5, so only
ddcc1, which forms Q = 2 VC - I, sees a differential input.

3.2 Loop
--------

The all-pass section charges C1 (cap_cmim) from Z2, so VC is a low-pass copy
of I. The integrator discharges C2 (cap_cmim, with Rz in series) from Z5. The
replica loops and the Z mirrors delay the loop by about 1.4 ns. That delay is
both a quadrature error and extra loop gain. Rz C2 adds an equal lead in the
integrator, so I leads Q by 90 degrees. C1 returns to the source of a follower
slice (46 units of the conveyor's X stage, 4.6 uA at tt) instead of VSS. Its
1/gm is the section's lead resistor and follows the conveyors' Rx over process
and temperature, where a resistor over-compensated at ff, 1.32 V, 105 C with
slow passives and the loop decayed. The slice's gate sits on a small stack to
VSS with its own MOS capacitor, so the return does not follow VDD.

3.3 Bias
--------

iref is a self-biased constant-gm core (K = 8) on rppd, at the followers'
current density, with a start-up device and power-down. tdac mirrors its
reference into the amplifier lines (VBP, VBN), the cascode lines (VBCP and
VBCN, each a cascode replica over an rhigh drop of about 0.19 V and 0.25 V),
the tuning unit line TB (0.1 uA per unit at typical) with its code-switched
copies T0 to T4, the slice enables CB0 to CB4, the squarer bias VBC and VREF.
VREF is 1 uA in four rppd and one rhigh in series. The rhigh falls with
temperature while the current rises, so VREF stays near 0.19 V at ss_cold,
0.25 V at tt and ss_hot and 0.30 V at ff_hot (bias_start). That level leaves
the X sinks saturated at the cold end and G below its PMOS cascode at the hot
end at 1.08 V.

3.4 Squarers
------------

Each squarer compares its input with VREF in a PMOS pair whose NMOS load has
cross-coupled devices at 0.75 of the diodes, so the stage gains without
latching. A gain stage and inverters follow, and NOR gates hold both outputs
low while EN is low. A duty loop sets the switching point: a charge pump,
steered by OUT and OUTB and scaled with the code like the tuning current,
charges a lossy integrator whose differential voltage drives a trim pair in
parallel with the input pair, until OUT is high for half the period. The loop
removes the offsets of the conveyors and the comparator and the even-order
asymmetry of its input. I's squarer also takes about 1/28 of Q on a fifth
input device, which delays I's edges by about 3 degrees and cancels the lag
that Q's odd harmonics and smaller slope give Q's edges.

4 Characteristics
=================

The all-pass section is simulated from Magic's extraction of its drawn layout
(parallel units merged by m); every other block from its schematic
(transistors with junction areas and estimated wire loads), in ngspice. The
corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and
capacitors at their high values), ff_hot (ff, 1.32 V, 105 C, low values) and
ss_hot (ss, 1.08 V, 105 C, low values).

The figures of this section come from one whole sign-off run,
`signoff run signoff/gauq.toml -j 8`, made by .ci/run on a clean clone of
commit dd95a8a on 2026-12-24. That commit had the mean-referenced squarer and
a resistor (R1z) in series with C1. The present commit has the duty-locked
squarer and the follower-slice return of C1, so the tables below and the
plots do not describe it yet. The worst figures of the present circuit, from
the CI run of commit 24d72ff, are given in the README's results table; with
them the amplitude of I is about a fifth larger, the squared spacings at tt,
ss_cold and ss_hot lie within 86.6 to 93.4 degrees at every code, and the
squarer's trip error sigma under mismatch is 0.60 mV.

4.1 Oscillator
--------------

The table below gives the osc bench at the lowest, middle and top code. The
spacing and duty columns give the least and greatest of the four spacings and
of the two duty cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - CODE
     - f (MHz)
     - Quadrature error (deg)
     - Spacing (deg)
     - Duty (%)
     - Amplitude of I (mV)
     - Supply power (uW)
   * - tt
     - 0
     - 1.72
     - 0.61
     - 83.4 to 96.1
     - 50.1 to 52.1
     - 55.4
     - 212
   * - tt
     - 16
     - 5.45
     - 0.35
     - 84.8 to 100.2
     - 48.5 to 52.2
     - 76.4
     - 236
   * - tt
     - 31
     - 9.20
     - 0.25
     - 86.3 to 96.3
     - 49.1 to 51.0
     - 60.9
     - 257
   * - ss_cold
     - 0
     - 1.14
     - 0.78
     - 83.2 to 95.6
     - 50.3 to 52.0
     - 40.9
     - 119
   * - ss_cold
     - 16
     - 3.69
     - 0.66
     - 83.8 to 99.6
     - 48.9 to 52.4
     - 55.3
     - 131
   * - ss_cold
     - 31
     - 6.18
     - 0.24
     - 84.3 to 96.1
     - 49.7 to 51.5
     - 46.2
     - 142
   * - ff_hot
     - 0
     - 2.84
     - 0.32
     - 84.5 to 96.2
     - 49.8 to 52.0
     - 72.8
     - 359
   * - ff_hot
     - 16
     - 7.70
     - 0.36
     - 84.8 to 100.8
     - 48.4 to 52.5
     - 110.7
     - 400
   * - ff_hot
     - 31
     - 12.63
     - 1.12
     - 86.5 to 99.0
     - 48.0 to 51.4
     - 96.5
     - 438
   * - ss_hot
     - 0
     - 2.03
     - 0.67
     - 84.2 to 94.6
     - 50.3 to 51.6
     - 60.4
     - 244
   * - ss_hot
     - 16
     - 6.02
     - 0.31
     - 83.8 to 97.8
     - 49.4 to 51.7
     - 102.7
     - 271
   * - ss_hot
     - 31
     - 9.46
     - 0.52
     - 85.9 to 96.4
     - 49.1 to 50.7
     - 107.9
     - 296

The codes cover 3 to 6 MHz at every corner: the lowest code gives 2.84 MHz
at ff_hot and the top code 6.18 MHz at ss_cold. The analog quadrature error is
at most 1.13 degrees over 127 of the 128 runs; the osc run at ss_cold, code 24
gave no figure, because its operating point did not converge. The squared
spacings reach 80.96 to 103.5 degrees (222 of 508 values outside 85 to 95, at
every corner): the squarers switch at the mean of I and Q, and their duty and
delay errors are not removed (section 5).

The two plots below come from the same run (drawn by doc/plots/make_plots.py).

.. figure:: plots/frequency_vs_code.png

   Frequency against the code at the four corners

.. figure:: plots/waveforms_tt_code16.png

   I, Q and the four phases at tt, code 16

4.2 Other benches
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - Largest harmonic of I, code 16 (dBc)
     - -27.0
     - -27.9
     - -25.4
     - not run
   * - Phases valid after EN, codes 0 and 31
     - no valid run
     - no valid run
     - no valid run
     - no valid run
   * - Conveyor loop phase margin, code 0 / 31 (deg)
     - 66.4 / 69.9
     - 66.3 / 69.3
     - 65.8 / 70.0
     - 67.8 / 71.5
   * - Replica tracking error spread (mV)
     - 3.7
     - 2.4
     - 6.0
     - 6.6
   * - Bias settling after EN (us)
     - 1.03
     - 1.36
     - 0.82
     - 1.07

4.3 Mismatch
------------

In 30 fixed-seed mismatch samples at tt, code 16, two samples gave no whole
cycle and one decayed at 6.7 %/cycle (Z mirror mismatch, review finding R13);
the squarer switching point spread with a sigma of 18.0 mV (29 of 30 samples
of the squarer bench). Neither row is met.

5 Verification Status
=====================

The benches and rows are listed in signoff/gauq.toml and signoff/allpass.toml,
and everything that is not met or not built stands in signoff/pending. The
drawn all-pass section passes its own sign-off (DRC, LVS, extraction,
allpass_top and allpass_supply). In the CI run of commit 24d72ff the squared
spacing misses by up to 0.7 degree at ff_hot's low codes, where the duty loop
settles with PH0 at 48.8 %, and function_corners misses at ff_hot. Not met
either: six osc runs and four mismatch samples without an operating point,
the spacing under mismatch (the squarers' delay changes with mismatch), two
startup runs, the squarer's delay, settling at ff_hot and skew, the Z mirror
matching, the conveyor's saturation margins at ss_hot, the amplitude windows,
the harmonics at ff_hot and the envelope growth at ss_cold, code 31. The
crossings and recovery runs have not been repeated with the present circuit.
The real-number model, the test-mode logic and its flow are not built yet.

6 Test Mode (planned)
=====================

The production test logic gauq_test is not built yet. It will count PH0
rising edges over a window of the reference clock, check on both PH0 edges
that PH90 has the level a leading I gives, and report pass or fail against
the limit pins. Two rules from the review of the plan are part of its
description:

* While test_en is low, every result and all PH0-clocked state are cleared
  asynchronously, and each rise of test_en starts a new run. A run with PH0
  stopped then fails even after a passing run.
* An edge that arrives at count 4095 sets a sticky overflow flag, which forces
  pass low, so a saturated count cannot pass with lim_hi = 4095.
