# Model Agreement

## 1 Design

gauq_model steps the loop in real numbers. The all-pass core, the output conveyor ddcc1 and the integrator each have a small-signal part fitted to an AC run of the block (the model bench's blocks.sp), and each follower pair has a table from a DC sweep of the conveyors at the same corner and code. The pairs' compression and the conveyor's gain and lag are then set from transient runs of the two sections on transistors, so that the model's sections give the transistors' fundamental on the same drive. The bench compares the model's running frequency with a transistor run of the whole macro (extracted all-pass section) at the same code, and prints freq_error_pct for the row model_agreement (at most 3 %) and amp_error_pct beside it.

The frequency of this loop is set where the all-pass section lags by 90 degrees at the amplitude the loop settles to, and the amplitude is set where the loop gain falls to 1. The loop's small-signal excess gain is only about 1.1, so a loop-gain error of 1 % moves the amplitude by several percent, and the amplitude moves the frequency through the pairs' compression. Most of the error below is an amplitude that is too large.

## 2 Attempts

Each attempt was run with the model bench at the corners and codes named (signoff sim of the working tree, `signoff sim signoff/gauq.toml model --samples 0`). The transistor figures of attempts 1 to 5 came from the osc bench's own deck.

| Attempt | Model | Result |
|---|---|---|
| 1 | DC pair tables; tau1, tau2, the losses, GAIN_Q and TAUC taken at f90 from the AC runs | tt, code 16: 5.36 MHz against 5.02 (6.7 %), amplitude 87 mV against 92 |
| 2 | Attempt 1 with the output conveyor's replica-loop gain falling as sech^2 of its differential input (VD = 2 n kT/q, n = 1.3) | tt, code 16: 4.83 MHz (3.8 % slow), 111 mV |
| 3 | Section runs with a sine at an amplitude that follows kT/q, and the spans, GAIN_Q, VD and LOSS2 set to match their fundamentals | tt, code 16: 3.7 % slow; ff_hot, codes 16 and 31: 25 and 42 % slow, at 1.7 and 2.3 times the amplitude |
| 4 | Losses and net Z-path lag fitted over an octave each side (a DC loss and a lag or lead in place of one lumped loss), spans and VD calibrated | tt 16: 1.9 %; ss_cold 16: 0.3 %; ff_hot 16 and 31: 5.9 and 9.8 %; ss_cold 31: 13.9 % |
| 5 | Attempt 4 without VD, calibrated twice, the second time on the mean and three harmonics of the model's own loop | tt, codes 0, 16, 31: 2.1, 1.5, 2.1 %; ss_cold 0: 9.0 %; ss_cold 31: the model settled at 2.5 MHz and 202 mV, because the span fitted at 43 mV is not defined |
| 6 | Attempt 5 with the spans kept from the first calibration and the transistor run taken on until its envelope settles (osc_settled.sp) | 6 of 12 within 3 % (1.1 to 2.7 %); code 0 at every corner 4.6 to 8.6 % slow, ss_cold 31 5.4 %, ff_hot 31 4.4 % |

Attempt 6 is in the project; its figures in the release run of commit 3efe68e are in the datasheet, section 6.3. A third calibration on the model's waveforms (tt 0 and 16, ss_cold 0 and 31, ff_hot 0) moved no figure closer. Two more cuts were run at all twelve points and not adopted:

| Attempt | Model | Result |
|---|---|---|
| 7 | Attempt 6 with a bias of its own for each section in the section runs (sections_tran.sp), so each bias carries the ripple of the loop's five conveyors, as in the macro | code 0: 3.3 to 4.3 % at every corner (was 4.6 to 8.6); tt 16 and 31: 1.2 and 1.1 %; ss_cold 16: 4.8 % (was 2.6); ss_cold 31: the calibrated model decays at 13 mV; ff_hot 31: no calibration, the transistors' all-pass section lags less than the model with no conveyor lag at all |
| 8 | Attempt 7 with a lead allowed in ddcc1 (negative TAUC) | ff_hot 31: 18.9 % slow; the other points as in attempt 7, so 4 of 12 within 3 % |

The separate bias is the better account of the circuit (finding below), but it leaves fewer runs within the limit and one without a figure, so attempt 6 stays until the remaining difference is understood.

## 3 Findings

The osc bench's deck measures the frequency before the loop has settled where its kick undershoots: at ss_cold, code 0 the envelope still grew by 6 % a cycle at the end of its run (1.052 MHz at 52 mV). Run on until it settled, the same corner gave 1.019 MHz at 59 mV. The model bench therefore kicks the macro to the model's amplitude and runs it until the envelope moves by less than 0.3 % a cycle.

The transistor sections, driven apart from the loop with the mean and three harmonics of the loop's own waveforms, do not give the loop back exactly. At tt, code 16 their fundamentals compose to a loop gain of 0.990 at +0.4 degrees, where the loop itself has 1 at 0 degrees. At ss_cold, code 0 the all-pass section alone lags 4.1 degrees more than in the loop (a finer time step and enabled squarers changed that by less than 0.6 degree). About half of that came from the bench: both sections shared one bias, whose lines then carried the ripple of ten conveyors' sinks, twice the macro's. With a bias for each section the lag fell to 2.2 degrees more than in the loop. A model calibrated on the sections alone inherits what remains, and at code 0 it is large enough to miss the row.

## 4 Status

model_agreement stays in signoff/pending with its figures. The planted fault (Q's wire load typed as 150 fF) moves the transistors' frequency by 9.3 % at tt, code 16, which the block runs cannot see, and fails the row there.

## 5 Transistor run from EN

The transistor run of the model bench now starts from an operating point with EN low and runs until its envelope, frequency and duties settle, as osc does (review finding R31). The CI run of commit 7766ce0 gave the same six misses as before (4.58 to 8.35 % at code 0, 5.10 % at ss_cold, code 31 and 4.41 % at ff_hot, code 31) and 1.06 to 2.64 % at the other six points. The transistors' frequency at ss_cold, code 0 is 1.017 MHz, against 1.019 MHz from the earlier kicked run, so the miss there does not come from how the transistor run starts.
