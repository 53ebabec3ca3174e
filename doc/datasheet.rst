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

The macro is built from the blocks below. Each block is one hand-written
subcircuit in cells/.

.. code-block:: text

                 EN  CODE[4:0]
                  |     |
          +-------v-----v-------+   VBP VBCP VBN VBCN, TB T0..T4, CB0..CB4, VREF, VBC
          |  iref  ->  tdac     |-----------------------------------------------+
          +---------------------+                                               |
                                                                                |
     I  +----------------------- allpass -------------------------+  Q          |
    +-->| ddcc2 (Vth = I)   X2 --+-- X3   ddcc3 (Vth = VC)        |-----+       |
    |   |   Z2 --> C1 at VC, returned to a follower slice        |     |       |
    |   | ddcc1 (Vth = 2 VC - I, X1 = Q) ------------------------->|     |       |
    |   +----------------------------------------------------------+     |       |
    |   +---------------------- integrator ------------------------+     |       |
    +---| ddcc4 (Vth = Q)   X4 --+-- X5   ddcc5 (Vth = VREF)       |<----+       |
        |   Z5 --> C2 + Rz at I                                    |             |
        +----------------------------------------------------------+             |
     I (+ Q/28) --> squarer --> PH0, PH180    Q --> squarer --> PH90, PH270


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

3 Operating Conditions
======================

The macro is specified for the conditions below. Every row of section 5 is
simulated at the four corners that follow them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 105 C
   * - CODE
     - 0 to 31, static while EN is high
   * - PH0 to PH270 load
     - one sg13g2_inv_1 input and 20 fF of wiring each

The corners are listed below. Resistors and capacitors are at their high
values at ss_cold (wcs) and at their low values at ff_hot and ss_hot (bcs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
   * - tt
     - tt
     - 1.2 V
     - 27 C
   * - ss_cold
     - ss, passives wcs
     - 1.08 V
     - -40 C
   * - ff_hot
     - ff, passives bcs
     - 1.32 V
     - 105 C
   * - ss_hot
     - ss, passives bcs
     - 1.08 V
     - 105 C

4 Operation
===========

4.1 Conveyor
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

4.2 Loop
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

4.3 Bias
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

4.4 Squarers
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

5 Characteristics
=================

5.1 Sources of the figures
--------------------------

The all-pass section is simulated from Magic's extraction of its drawn layout,
with its identical parallel units merged by m (`make extract`). Every other
block is simulated from its schematic, with junction areas and estimated wire
loads, in ngspice. The integrator's conveyors (ddcc4 and ddcc5) carry the
schematic's estimate of 2 to 3 fF on each inner node (G, YF, D, NA and NB), so
the figures hold only for an integrator drawn within that estimate. The drawn
conveyor cell of the all-pass section carries 31 to 64 fF on the same nodes
(design note "All-pass section: macro frequency with the extracted section",
section 2). With that cell as ddcc4 and ddcc5, the quadrature row and
tune_high (the top code at ss_cold) fail in whole-macro runs made outside the
project's benches, which simulate the integrator from the schematic only. The
model's figures come from Icarus. The test logic's timing comes from the kit's
stock OpenROAD flow at its slow and fast Liberty corners.

The figures of this section come from the clean-clone CI run of commit
7766ce0 on 2026-12-25 (`.ci/run` on 8 cores, which runs
`signoff run signoff/gauq.toml -j 8` and `signoff run signoff/allpass.toml -j 8`).
The first ended SIGNOFF OPEN, because every item that failed stands in
signoff/pending, and the second SIGNOFF PASS. Every macro bench finds its
operating point with VDD up and EN low and then raises EN, so the bias, the
loop and the duty loops start as they do in the product. osc and spectrum run
on until the envelope, frequency and duties have settled.

Both configurations were also run with the release bars on commit 3efe68e
(`signoff run signoff/gauq.toml --release -j 8` and the same for
signoff/allpass.toml). The gauq run ended SIGNOFF FAIL, because the release
bars fail every open item of signoff/pending, and the allpass run SIGNOFF PASS.

5.2 Results
-----------

.. include:: results.rst

The codes cover 3 to 6 MHz at every corner: the lowest code gives 2.55 MHz at
ff_hot and the top code 6.13 MHz at ss_cold (osc bench). Every osc run, every
mismatch sample and seven of the eight startup runs gave their figures. The
startup run at ff_hot, code 0 never becomes valid, because one spacing stays
near 95 degrees there, as in the spacing row. Supply power at tt, code 16 is
256 uW against 600 uW. No jitter figure is given: no .noise estimate of it has
been made.

ddcc_stability is measured on the schematic conveyor (ddcc_loop bench). In
replica-loop runs made outside the project's benches, the extracted wiring of
the drawn conveyor cell lowers the phase margin below 60 degrees at ss_cold
and at tt, code 31.

5.3 Plots
---------

The plots below come from the same run (doc/plots/make_plots.py) and from the
drawn section (doc/plots/make_layout_png.py).

.. figure:: plots/frequency_vs_code.png

   Frequency against the code at the four corners

.. figure:: plots/waveforms_tt_code16.png

   I, Q and the four phases at tt, code 16, over the last 700 ns of the osc run

.. figure:: plots/startup_tt_code0.png

   EN and the four phases after EN, tt, code 0 (startup bench)

.. figure:: plots/spectrum_tt_code16.png

   Spectrum of I at tt, code 16 (spectrum bench)

.. figure:: plots/allpass_layout.png

   The drawn all-pass section

6 Real-Number Model
===================

6.1 Design
----------

gauq_model (model/gauq_model.sv) has the ports of gauq, with VDD and VSS as
real inputs, and steps the loop in real numbers at a fixed step. Voltages are
taken from VREF. The follower pairs p1 and p2 are tables of current against
voltage from DC sweeps of the conveyors, scaled to unit slope. Without tables
each is VSAT tanh(v / VSAT).

.. code-block:: text

   TAUD1 dz1/dt = p1(I - VC) - z1          tau1 dc1/dt = z1 - LOSS1 VC
   VC = c1 + TAUZ1 / tau1 z1
   TAUC dQ/dt   = GAIN_Q (2 VC - I) - Q
   TAUD2 dz2/dt = p2(Q) - z2               tau2 dc2/dt = -z2 - LOSS2 I
   I = c2 - TAUZ2 / tau2 z2
   tau1, tau2 scale with 1 / (N0 + CODE)

Each squarer switches at the mean of its input, as its duty loop holds it,
and its edges follow the crossing by SQ_DELAY. I's squarer takes AUX_SHARE of
Q. After EN rises the loop waits BIAS_NS and grows from SEED_V. While EN is
low, or VDD - VSS is below VDD_MIN, every phase is low.

The parameters are listed below. The defaults are the model bench's values at
tt, code 16, with which the model runs at 5.13 MHz and 90 mV at code 16.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - TAU1_NS, TAU2_NS
     - 23.26, 21.42
     - Time constants of the all-pass core and the integrator at CODE_REF
   * - CODE_REF, N0
     - 16, 6
     - Code at which they are given, and the base slice in units
   * - LOSS1, LOSS2
     - 0.0148, 0.0474
     - DC losses of the two sections
   * - TAUD1_NS, TAUZ1_NS, TAUD2_NS, TAUZ2_NS
     - 0, 1.02, 2.19, 0
     - Net lag or lead of each section's Z path
   * - GAIN_Q, TAUC_NS
     - 0.945, 2.96
     - Gain and lag of ddcc1, which forms Q
   * - PAIR1_TABLE, PAIR2_TABLE, PAIR1_SPAN, PAIR2_SPAN
     - none, 1, 1
     - Follower pair tables and their spans
   * - VSAT1_V, VSAT2_V
     - 0.0605, 0.0695
     - Pair limits where no table is given
   * - SQ_DELAY_NS, AUX_SHARE
     - 9.2, 0.036
     - Squarer delay and I's share of Q
   * - BIAS_NS, SEED_V, VDD_MIN, STEP_NS
     - 1400, 0.02, 1.0, 0.1
     - Start-up and the time step

6.2 Parameters from block runs
------------------------------

The model bench (benches/model/run_model.sh) derives the parameters at each
corner and code from the runs below (model/derive_params.py), runs the model
in Icarus (benches/model/model_tb.sv), and compares it with a transistor run
of the whole macro at the same code.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Gives
   * - AC of the drawn all-pass section, driven at I and loaded as in the loop
     - blocks.sp
     - tau1, LOSS1, the Z path's lag or lead, and the small-signal GAIN_Q and
       TAUC, fitted an octave each side of 0.85 f90
   * - AC of the integrator, driven at Q and loaded as in the loop
     - blocks.sp
     - tau2, LOSS2 and its Z path's lag or lead
   * - DC sweeps of both follower pairs over VREF +/- 0.2 V
     - blocks.sp
     - The pair tables
   * - Transients of both sections, first on a sine whose amplitude follows
       kT/q, then on the mean and three harmonics of the model's own loop
     - sections_tran.sp
     - The tables' spans, and GAIN_Q, TAUC and the integrator's lag at large
       signal, set so that the model's sections give the transistors'
       fundamental on the same drive
   * - Transient of one squarer on a sine about VREF
     - squarer_delay.sp
     - SQ_DELAY
   * - The whole macro from EN low, kicked at EN with the model's amplitude
       and run until its envelope, frequency and duties settle, as in osc
     - osc_settled.sp
     - The transistors' frequency and amplitude

6.3 Agreement
-------------

The table below gives the model bench of the gauq run of section 5.1. The locked
row model_agreement holds the frequency error to 3 %. The transistor run starts
from EN low, as osc does.

.. list-table::
   :header-rows: 1

   * - Corner
     - CODE
     - Transistors (MHz, mV)
     - Model (MHz, mV)
     - Frequency error (%)
     - Amplitude error (%)
   * - tt
     - 0
     - 1.532, 80.8
     - 1.429, 96.6
     - 6.74
     - 19.5
   * - tt
     - 16
     - 5.021, 92.4
     - 4.925, 100.4
     - 1.91
     - 8.6
   * - tt
     - 31
     - 8.476, 80.8
     - 8.341, 89.8
     - 1.59
     - 11.0
   * - ss_cold
     - 0
     - 1.017, 59.5
     - 0.932, 74.5
     - 8.35
     - 25.2
   * - ss_cold
     - 16
     - 3.497, 60.4
     - 3.414, 66.3
     - 2.39
     - 9.7
   * - ss_cold
     - 31
     - 6.129, 42.2
     - 5.816, 55.9
     - 5.10
     - 32.3
   * - ff_hot
     - 0
     - 2.548, 104.1
     - 2.431, 118.4
     - 4.58
     - 13.7
   * - ff_hot
     - 16
     - 6.912, 138.7
     - 6.771, 152.5
     - 2.03
     - 9.9
   * - ff_hot
     - 31
     - 10.915, 139.4
     - 11.396, 138.9
     - 4.41
     - 0.3
   * - ss_hot
     - 0
     - 1.841, 89.2
     - 1.729, 107.1
     - 6.09
     - 20.0
   * - ss_hot
     - 16
     - 5.600, 119.2
     - 5.452, 130.8
     - 2.64
     - 9.8
   * - ss_hot
     - 31
     - 8.831, 124.2
     - 8.737, 135.0
     - 1.06
     - 8.8

Six of the twelve runs meet 3 %. The model's amplitude is too large at every
point but one, and at code 0 by enough to miss the row at every corner. The
design note "Model Agreement" gives the attempts and what was found: the
transistor sections, driven apart from the loop, do not give the loop back
exactly (at ss_cold, code 0 the all-pass section lags 4 degrees more alone than
in the loop). A planted slip in the top level (Q's estimated wire load typed
as 150 fF) moves the transistors' frequency by 9.3 % at tt, code 16, which
the block runs cannot see, and fails the row.

7 Test Mode
===========

7.1 Design
----------

The production test logic gauq_test (rtl/gauq_test.sv) counts the rising
edges of PH0 over a window of the reference clock clk_ref and checks the phase
order on both PH0 edges. The window gate crosses into the PH0 domain, and the
results cross back into the clk_ref domain, through two-stage synchronisers.
While test_en is low, every result and all PH0-clocked state are cleared
asynchronously, and each rise of test_en starts a new run.

The block has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk_ref
     - input
     - Reference clock. It times the window and the capture of the results.
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - test_en
     - input
     - High runs the test. Low clears every result and all PH0-clocked state.
   * - ph0, ph90
     - input
     - PH0 and PH90 of the macro
   * - lim_lo[11:0], lim_hi[11:0]
     - input
     - Count limits, static during a run. A lim_lo of 0 is taken as 1.
   * - done
     - output
     - High once the results of the run are valid
   * - pass
     - output
     - Verdict of the run, valid while done is high
   * - count[11:0]
     - output
     - PH0 rising edges in the window, at most 4095, valid while done is high

Two parameters are set at synthesis.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Description
   * - WINDOW
     - 2000
     - clk_ref cycles the window is open
   * - SETTLE
     - 160
     - clk_ref cycles from the close of the window to the capture of the results

7.2 Operation
-------------

The window opens on the third clk_ref rise after test_en rises and stays open
for WINDOW cycles, so count is f(PH0) WINDOW / f(clk_ref) to within one count.
At 20 MHz the window is 100 us and one count is 10 kHz. At every PH0 rise in
the window PH90 must be low, and at every PH0 fall it must be high. The PH0
domain holds the flags below.

.. list-table::
   :header-rows: 1

   * - Flag
     - Set when
   * - rise checked, fall checked
     - a PH0 rise or fall was checked in the window
   * - rise error
     - PH90 was high at a PH0 rise
   * - fall error
     - PH90 was low at a PH0 fall
   * - overflow
     - a PH0 rise arrived at count 4095. It stays set for the run.

pass is high only if both kinds of check ran, no error or overflow is set, and
max(lim_lo, 1) <= count <= lim_hi. A saturated count therefore fails even with
lim_hi = 4095, and a run with PH0 stopped fails with count 0, also right after
a passing run.

7.3 Timing
----------

The window must not saturate the count, which needs
f(clk_ref) > f(PH0) WINDOW / 4095. The PH0-domain results are static two PH0
periods after the window closes and are sampled SETTLE - 1 clk_ref cycles
after it closes, so with one PH0 period of margin
f(PH0) >= 3 f(clk_ref) / (SETTLE - 1). The flow times clk_ref up to 50 MHz.
The clk_ref ranges for the default parameters follow.

.. list-table::
   :header-rows: 1

   * - PH0 range
     - clk_ref range
   * - 3 to 6 MHz (specified)
     - 2.9 to 50 MHz
   * - 1.05 to 10.9 MHz (every code and corner, osc bench)
     - 5.4 to 50 MHz

The self-checking testbench (benches/logic/gauq_test_tb.sv) runs gauq_test
around gauq_model at clk_ref = 20 MHz: a nominal pass at codes 0, 16 and 31,
the limits at their ends, PH90 stuck low and stuck high, reversed phase order,
a dead oscillator with lim_lo = 0, a count past the top with lim_hi = 4095, and
a passing run followed by one with PH0 stopped. In the gauq run of section 5.1 it
gave logic_bench 0 failed checks, and the reset test
(benches/logic/gauq_test_reset_tb.sv) gave logic_reset 0 unknown output bits.
Other clk_ref rates were not simulated.

7.4 Layout
----------

flow/run_flow.sh takes gauq_test through the kit's stock OpenROAD flow for
ihp-sg13g2 (flow/config.mk), with clk_ref at 50 MHz, PH0 at 25 MHz (twice
its fastest running frequency) and a 5 % derate (flow/constraint.sdc). The
gauq run of section 5.1 gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Setup slack, slow and fast corners
     - 7.82 ns
     - at least 0
   * - Hold slack, slow and fast corners
     - 0.099 ns
     - at least 0
   * - Routing violations after detailed routing
     - 0
     - 0

8 Verification Status
=====================

The benches and rows are listed in signoff/gauq.toml and signoff/allpass.toml,
and everything that is not met stands in signoff/pending. The drawn all-pass
section passes its own sign-off (DRC, LVS, extraction, allpass_top and
allpass_supply). Not met in the gauq run of section 5.1: the model's agreement
at code 0 and at the top code at ss_cold and ff_hot, the spacing at ff_hot,
codes 1 to 10, and the startup run at ff_hot, code 0 that follows from it, the
loop under mismatch (amplitude, quadrature error and spacing in some of the 30
samples), the Z mirror matching, the squarer's delay, settling and skew, the
conveyor's saturation margins at ss_hot, the amplitude windows and the
harmonics at ff_hot. The Z mirror note gives ten attempts at the matching and
the limit that a matched pair meets at the tuning current. The crossings and
recovery runs have not been repeated with the present circuit.
