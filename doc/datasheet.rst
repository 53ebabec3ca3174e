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

The all-pass section charges C1 (cap_cmim, with R1z in series) from Z2, so VC
is a low-pass copy of I. The integrator discharges C2 (cap_cmim, with Rz in
series) from Z5. The replica loops and the Z mirrors delay the loop by about
1.4 ns. That delay is both a quadrature error and extra loop gain. Rz C2 adds
an equal lead in the integrator, so I leads Q by 90 degrees. R1z adds a loss
in the all-pass section that grows with the code exactly as the section's own
delay does, so the excess gain and the amplitude stay the same over the code.

3.3 Bias
--------

iref is a self-biased constant-gm core (K = 8) on rppd, at the followers'
current density, with a start-up device and power-down. tdac mirrors its
reference into the amplifier lines (VBP, VBN), the cascode lines (VBCP and
VBCN, each a cascode replica over an rhigh drop of about 0.2 V), the tuning
unit line TB (0.1 uA per unit at typical) with its code-switched copies T0 to
T4, the slice enables CB0 to CB4, the squarer bias VBC and VREF (1 uA in
rppd, 0.35 V at typical).

3.4 Squarers
------------

Each squarer buffers its input and compares the buffer output against a
two-section rhigh and cap_cmim low-pass of it, so it switches at the mean of
its own input and removes the DC offsets of the conveyors. The comparator is a
PMOS pair with a cross-coupled NMOS load, a switched hysteresis current and an
inverter output. NOR gates hold both outputs low while EN is low.

4 Characteristics
=================

All figures are from the schematic (transistors with junction areas and
estimated wire loads) in ngspice, in the run named with each table. The
corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and
capacitors at their high values) and ff_hot (ff, 1.32 V, 105 C, low values).

RESULTS

5 Verification Status
=====================

The benches and rows are listed in signoff/gauq.toml, and everything that is
not met or not built stands in signoff/pending. The all-pass section is not
drawn yet, so the tuning rows are judged on the schematic. The real-number
model, the test-mode logic and its flow are not built yet. The squarer's
offset under mismatch (squarer_offset, spacing_mismatch) is not met: the
present comparator has a minimum-size latch.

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
