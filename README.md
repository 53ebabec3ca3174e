# GAUQ

GAUQ is a four-phase clock macro for an interleaved buck controller. A current-tuned quadrature oscillator, made of a first-order all-pass section and an integrator built from differential difference current conveyors (DDCCs), gives analog I and Q. Two continuous-time comparators square them into the phases PH0, PH90, PH180 and PH270. A static 5-bit code sets the frequency between 3 and 6 MHz. The macro is built from IHP SG13G2 sg13_lv devices for 1.08 to 1.32 V and -40 to 105 C. Its main figure is power.

```
              EN  CODE[4:0]
               |     |
        +------v-----v------+   VBP VBCP VBN VBCN, TB T0..T4, CB0..CB4, VREF, VBC
        |  iref  ->  tdac   |-----------------------------------------------+
        +-------------------+                                               |
                                                                            |
  I  +----------------------- allpass ------------------------+  Q          |
 +-->| ddcc2 (Vth = I)   X2 --+-- X3   ddcc3 (Vth = VC)       |-----+       |
 |   |   Z2 --> C1 at VC, to a follower slice (cap_cmim)      |     |       |
 |   | ddcc1 (Vth = 2 VC - I, X1 = Q) ----------------------->|     |       |
 |   +--------------------------------------------------------+     |       |
 |   +---------------------- integrator ----------------------+     |       |
 +---| ddcc4 (Vth = Q)   X4 --+-- X5   ddcc5 (Vth = VREF)     |<----+       |
     |   Z5 --> C2 + Rz at I (cap_cmim, rppd)                 |             |
     +--------------------------------------------------------+             |
  I (+ Q/28) --> squarer --> PH0, PH180    Q --> squarer --> PH90, PH270
```

The design is described in the datasheet, GAUQ Quadrature Clock Macro. The findings of the design review and the tests that cover them are in GAUQ Design Review Findings, section 2, and each design failure met so far has a short note of its own in the design notes.

## Results

The all-pass section is simulated from Magic's extraction of its drawn layout, with its parallel units merged by m (`make extract`); every other block is simulated from its schematic (transistors with junction areas and estimated wire loads). The integrator's conveyors (ddcc4 and ddcc5) carry the schematic's estimate of 2 to 3 fF on each inner node (G, YF, D, NA and NB), so the figures hold only for an integrator drawn within that estimate. The all-pass section's drawn conveyor cell carries 31 to 64 fF on the same nodes (design note "All-pass section: macro frequency with the extracted section", section 2), and with it as ddcc4 and ddcc5 the quadrature row and tune_high (the top code at ss_cold) fail in whole-macro runs made outside the project's benches, which simulate the integrator from the schematic only. The model runs in Icarus, and the test logic's timing comes from the kit's stock OpenROAD flow.

The table below follows section 5 of the datasheet, GAUQ Quadrature Clock Macro. It gives the worst value of each locked row over the corners (tt, ss_cold, ff_hot, ss_hot) and codes it covers, from the clean-clone CI run of commit 7766ce0 on 2026-12-25 (`.ci/run` on 8 cores: gauq SIGNOFF OPEN, allpass SIGNOFF PASS). Every macro bench there finds its operating point with EN low and starts the loop from EN, and osc runs on until the envelope, frequency and duties have settled.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: frequency at tt, code 16 | 3 to 6 MHz | 5.02 MHz | tt | met |
| function_corners: valid cycles, code 16 | at least 8 | 11 | ss_hot (tt 13, ss_cold 15, ff_hot 12) | met |
| tune_low: code 0 | at most 3 MHz | 2.55 MHz | ff_hot | met |
| tune_high: code 31 | at least 6 MHz | 6.13 MHz | ss_cold | met |
| quadrature, every code | at most 3 deg | 1.60 deg over 128 runs | ff_hot, code 31 | met |
| spacing, every code | 85 to 95 deg | 95.44 deg (7 of 512 values outside) | ff_hot, code 2 | missed at ff_hot, codes 1 to 10 |
| spacing_mismatch, 30 samples | 85 to 95 deg | 40.1 deg (56 of 120 values outside) | tt, code 16, sample 17 | missed |
| harmonics, code 16 | at most -25 dBc | -25.51 dBc | tt | met |
| startup, codes 0 and 31 | at most 20 us | 5.72 us in seven runs | ss_cold, code 0 | ff_hot, code 0 never valid (a spacing near 95 deg) |
| power, code 16 | at most 600 uW | 256 uW | tt | met |
| model_agreement, codes 0, 16, 31 | at most 3 % | 8.35 % (6 of 12 outside) | ss_cold, code 0 | missed at code 0 and at the top code at ss_cold and ff_hot |
| duty (stretch), every code | 48 to 52 % | 48.8 % | ff_hot | met |
| ddcc_stability, codes 0 and 31, schematic conveyor | at least 60 deg | 65.8 deg | ff_hot, code 0 | met (in runs outside the project's benches, the drawn conveyor's extracted wiring lowers it below 60 deg at ss_cold and at tt, code 31) |
| bias_startup | at most 5 us | 1.36 us after EN | ss_cold | met (the supply-ramp case settles 1.2 to 4.3 us before VDD reaches 98 %) |
| logic_bench | 0 failed checks | 0 | | met |
| logic_reset | 0 unknown outputs | 0 | | met |
| flow_setup, flow_hold | at least 0 ns | 7.82 ns, 0.099 ns | slow and fast corners | met |
| flow_routing | 0 violations | 0 | | met |
| allpass_top (drawn section) | at least 6 MHz | 6.51 MHz | ss_cold | met |

The planted iref and logic faults are caught. The model fault (Q's wire load typed as 150 fF) cannot be counted while model_agreement misses without it, so it stands in signoff/pending. The project's own rows under mismatch (tt, code 16, 30 samples) give I at 56.8 to 142.8 mV against 69.3 to 115.5 mV and an analog quadrature error up to 32.6 degrees against 3, and the Z mirror matching is 0.0598 at code 0 and 0.0323 at code 31 against 0.012; ten attempts at the matching are in the Z mirror note. Every row at every corner, with its margin, is in section 5 of the datasheet (doc/results.rst, generated by doc/make_results.py), and the whole list of figures of a run is written to build/signoff/gauq/spec/table.md. What is not met stands in signoff/pending, which CI prints. The crossings of the specified ranges and the changes of state (code, EN, supply ramp) are recorded in GAUQ Crossings and Changes of State; they were not repeated with the present circuit.

## Tools

The project needs the tools below.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 | Circuit simulation, with the kit's OSDI models |
| IHP SG13G2 PDK in `$PDK_ROOT` | Models, standard cells, Liberty |
| KLayout 0.30 with its Python module | Draws the all-pass section from the kit's PCells and runs the project's own rule check |
| Magic and Netgen | Extraction and LVS of the drawn section, run by `signoff` |
| Icarus Verilog 13 | The real-number model and the test logic's testbench and reset test |
| Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` | The test logic through the kit's stock flow |
| Python 3 with venv, numpy, pytest and klayout | Waveform measurements, the model's parameters, the rule check and their tests (installed into build/venv by `make setup`) |

## Use

Each command below does its own set-up on a fresh machine and runs from the project's root.

| Command | What it does |
|---|---|
| `make osc` | Runs the macro at typical, code 16, and prints its frequency, the four phase spacings, the quadrature error and the supply power |
| `make logic` | Runs the test logic's self-checking testbench around the model and its reset test in Icarus |
| `make flow` | Takes the test logic through the stock OpenROAD flow and prints its slack and routing figures |
| `make test` | Runs the measurement, model and rule-check tests, draws the all-pass section (`make layout`), extracts it with Magic and merges its parallel units (`make extract`), measures LU.b and the wide-line spacing on it (`make rules`), then `signoff run` whole on every configuration in signoff/ (allpass.toml, gauq.toml), prints signoff/pending, and fails on SIGNOFF FAIL or ERROR. CI runs this through .ci/run. |

Two longer runs are kept out of CI; their tables are recorded in GAUQ Crossings and Changes of State:

| Command | What it does |
|---|---|
| `make crossings` | The shortest bench of each block at the crossings of the specified ranges (benches/crossings.toml), table in build/crossings.md |
| `make recovery` | The macro after a code change, a 1 us low pulse on EN and a 100 us supply ramp at the four corners (benches/recovery.toml), table in build/recovery.md |

One bench at one corner can be run while designing with `signoff sim signoff/gauq.toml BENCH --corner tt --samples 0 --at code=16`. The model with the parameters of one corner and code is run by the bench `model`, whose run folder keeps them (model_params.args).

## CI time

A clean clone of commit 7766ce0 was run with `.ci/run` on 8 cores on 2026-12-25, with an empty HOME and a PATH whose python3 is the system's Python 3.13 (the packages went into build/venv). It passed in 39.7 minutes and 218 core-minutes (user time): allpass 75 s (SIGNOFF PASS), gauq 2272 s (SIGNOFF OPEN), of which 1428 s were the rows and 843 s the planted faults. The budget is 30 minutes on 8 cores and 180 core-minutes, so the run is about 10 minutes and 38 core-minutes over it. On 2 cores it would take about 110 to 130 minutes, an estimate that was not run, and past 120 minutes a CI run does not land.

The slowest benches of that run, from the times of each run's files, were the osc runs (158 runs, 112 core-minutes), the model bench (12 runs, 28 core-minutes), startup (8 runs, 23 core-minutes) and the squarer bench (34 runs, 12 core-minutes). The planted model fault reruns the model bench at all twelve points with two cores, which is most of the 843 s of the faults. The logic testbench and reset test took 1.6 core-minutes and the flow 1.4. Against the CI run of commit 986b70c (181 core-minutes, 36.2 minutes), osc rose from 83 to 112 core-minutes and startup from 20 to 23, because every run now simulates the bias start and the loop settling from EN, where it had started from an operating point with EN high (review finding R31). Three attempts at a cheaper osc run are recorded in the design note on whole-macro simulation.

A clean clone of commit 3fa781c, which changed only documents, was run the same way on 2026-12-25. It passed in 50.3 minutes and 284 core-minutes (allpass 85 s, SIGNOFF PASS, and gauq 2887 s, SIGNOFF OPEN, of which 1872 s were the rows and 1015 s the planted faults), with the same worst figures in its summary as the run of 7766ce0. Its run files were not kept, so the time of each bench in it is not known, and two runs do not show whether the difference comes from the machine's load.

## Layout

| Path | Contents |
|---|---|
| cells/ | One hand-written subcircuit a block: ddcc, allpass, iref, tdac, squarer, gauq |
| model/ | gauq_model.sv, the real-number model; derive_params.py, its parameters from the block runs; compare.py, the agreement figures |
| rtl/ | gauq_test.sv, the production test logic |
| flow/ | The stock OpenROAD flow's configuration, constraints and run_flow.sh |
| layout/ | allpass.py, the KLayout script that draws the all-pass section; merge_parallel.py, which writes Magic's extraction of it with each group of parallel units as one transistor with m (`make extract`); check_rules.py, the LU.b and wide-line spacing check |
| benches/ | ngspice decks, the waveform measurements in benches/measure/, the model bench (benches/model/), the logic testbench and reset test (benches/logic/), the configurations of the runs outside CI (crossings.toml, recovery.toml), and gauq_cells.toml, the netlists that these and signoff/gauq.toml include |
| signoff/ | gauq.toml and allpass.toml, the locked limits gauq.limits.toml and allpass.limits.toml (unchanged copies) and the open list pending |
| tests/ | Tests of the measurements, the model's parameter code, the rule check and the merge script, their inputs (tests/cases/), the planted faults (tests/faults/) and the sign-off script |
| doc/ | Datasheet, design review findings, the crossings and changes of state, design notes (doc/notes/), plots with their generators (doc/plots/) and the results table with its generator |
