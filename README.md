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

The all-pass section is simulated from Magic's extraction of its drawn layout, with its parallel units merged by m (`make extract`); every other block is simulated from its schematic (transistors with junction areas and estimated wire loads). The model and the test logic are not built yet.

The table below gives the worst value of each locked row over the corners (tt, ss_cold, ff_hot, ss_hot) and codes it covers, from the whole sign-off run that .ci/run made on a clean clone of commit 24d72ff on 2026-12-25 (`signoff run signoff/gauq.toml -j 8`). The benches and cells of the present commit are the same as in that run. Its last line was SIGNOFF FAIL, because six osc runs lost their operating point (ss_cold codes 4, 11, 15, 23 and 29, tt code 28) and left the quadrature row without those figures, and the squarer offset row, then listed as open, was met; signoff/pending now lists the one and not the other.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: frequency at tt, code 16 | 3 to 6 MHz | 5.02 MHz | tt | met |
| function_corners: valid cycles, code 16 | at least 8 | 1 | ff_hot (tt 9, ss_cold 10, ss_hot 10) | missed at ff_hot |
| tune_low: code 0 | at most 3 MHz | 2.55 MHz | ff_hot | met (extracted section) |
| tune_high: code 31 | at least 6 MHz | 6.10 MHz | ss_cold | met (extracted section) |
| quadrature, every code | at most 3 deg | 1.65 deg over 122 of 128 runs | ff_hot, code 31 | six runs without an operating point |
| spacing, every code | 85 to 95 deg | 95.67 deg (8 of 488 values outside) | ff_hot, codes 0 to 10 | missed at ff_hot; tt, ss_cold and ss_hot within 86.6 to 93.4 deg |
| spacing_mismatch, 30 samples | 85 to 95 deg | 40.5 to 139.1 deg (9 of 26 samples within) | tt, code 16 | missed; four samples without an operating point |
| harmonics, code 16 | at most -25 dBc | -25.51 dBc | tt | met |
| startup, codes 0 and 31 | at most 20 us | 1.9 to 7.3 us in six runs | every corner | missed: ss_cold code 31 and ff_hot code 0 gave no figure |
| power, code 16 | at most 600 uW | 256 uW | tt | met |
| model_agreement | at most 3 % | not built | | open |
| duty (stretch), every code | 48 to 52 % | 48.82 and 50.96 % | ff_hot, codes 2 and 0 | met where measured |
| ddcc_stability, codes 0 and 31 | at least 60 deg | 65.8 deg | ff_hot, code 0 | met |
| bias_startup | at most 5 us | 1.36 us | ss_cold | met |
| logic and flow rows | | not built | | open |

Of the rows of the project's own, the conveyor's input range, fold sinks, followers, Z headroom and tracking, the harmonics at ss_cold, and the squarer's trip error under mismatch (sigma 0.60 mV against 0.9), duty (-0.06 % worst), and duty-loop phase margin (62.3 degrees worst) are met. The saturation margins at ss_hot, the amplitude windows, Z mirror matching, the harmonics at ff_hot (-24.40 dBc against -25), the squarer's delay (7.2 to 11.6 ns against 5), its settling at ff_hot (6.59 us against 5) and skew under mismatch, and the envelope growth at ss_cold, code 31 (-1.02 %/cycle after the kick) and under mismatch are not. The drawn section's rows, allpass_top and allpass_supply, are met in signoff/allpass.toml (SIGNOFF PASS in the same CI run).

The whole list of figures, for every code and corner, is written by each run to build/signoff/gauq/spec/table.md. What is not met stands in signoff/pending, which CI prints. The crossings of the specified ranges and the changes of state (code, EN, supply ramp) are recorded in GAUQ Crossings and Changes of State.

## Tools

The project needs these tools, which the `chip` machines of this workplace carry:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 | Circuit simulation, with the kit's OSDI models |
| IHP SG13G2 PDK in `$PDK_ROOT` | Models, standard cells |
| KLayout 0.30 with its Python module | Draws the all-pass section from the kit's PCells and runs the project's own rule check |
| Magic and Netgen | Extraction and LVS of the drawn section, run by `signoff` |
| Python 3 with numpy, pytest and klayout | Waveform measurements, the rule check and their tests (installed by `make setup`) |

## Use

Two commands do all the set-up on a fresh machine and run from the project's root:

| Command | What it does |
|---|---|
| `make osc` | Runs the macro at typical, code 16, and prints its frequency, the four phase spacings, the quadrature error and the supply power |
| `make test` | Runs the measurement and rule-check tests, draws the all-pass section (`make layout`), extracts it with Magic and merges its parallel units (`make extract`), measures LU.b and the wide-line spacing on it (`make rules`), then `signoff run` whole on every configuration in signoff/ (allpass.toml, gauq.toml), prints signoff/pending, and fails on SIGNOFF FAIL or ERROR. CI runs this through .ci/run. |

Two longer runs are kept out of CI; their tables are recorded in GAUQ Crossings and Changes of State:

| Command | What it does |
|---|---|
| `make crossings` | The shortest bench of each block at the crossings of the specified ranges (benches/crossings.toml), table in build/crossings.md |
| `make recovery` | The macro after a code change, a 1 us low pulse on EN and a 100 us supply ramp at the four corners (benches/recovery.toml), table in build/recovery.md |

One bench at one corner can be run while designing with `signoff sim signoff/gauq.toml BENCH --corner tt --samples 0 --at code=16`.

## CI time

The clean-clone run of .ci/run of commit 24d72ff took 45.4 minutes on 8 cores (gauq 2507 s, allpass 153 s), on a machine running no other simulation. The budget is 30 minutes on 8 cores and 180 core-minutes; on 2 cores the run would take about 165 minutes, an estimate that was not run, which is past CI's 120-minute limit. This stays open.

The gauq run holds 158 osc runs (32 codes at four corners and 30 mismatch samples), 8 startup runs, 3 spectrum runs, the conveyor, bias, Z mirror and squarer benches (30 samples each where a row is under mismatch) and the planted fault. In that run ngspice used 324 core-minutes: 219 in the osc runs, 52 in startup, 41 in the squarer bench (34 runs), 7 in spectrum and 6 in the rest (from the times of each run's files). The osc deck uses KLU and a step of 1/200 of the estimated period below 2.5 MHz, which took about a fifth off each low-code run of the earlier netlist (note "Whole-macro simulation"), but the duty-locked squarer's operating points, several of which fall through to the transient fallback, took that back.

## Layout

| Path | Contents |
|---|---|
| cells/ | One hand-written subcircuit a block: ddcc, allpass, iref, tdac, squarer, gauq |
| layout/ | allpass.py, the KLayout script that draws the all-pass section; merge_parallel.py, which writes Magic's extraction of it with each group of parallel units as one transistor with m (`make extract`); check_rules.py, the LU.b and wide-line spacing check |
| benches/ | ngspice decks, the waveform measurements in benches/measure/, and the configurations of the runs outside CI (crossings.toml, recovery.toml), and gauq_cells.toml, the netlists that these and signoff/gauq.toml include |
| signoff/ | gauq.toml and allpass.toml, the locked limits gauq.limits.toml and allpass.limits.toml (unchanged copies) and the open list pending |
| tests/ | Tests of the measurements, the rule check and the merge script, their inputs (tests/cases/), the planted faults (tests/faults/) and the sign-off script |
| doc/ | Datasheet, design review findings, the crossings and changes of state, design notes (doc/notes/) and plots with their generators (doc/plots/) |
