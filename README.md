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
 |   |   Z2 --> C1 + R1z at VC (cap_cmim, rppd)               |     |       |
 |   | ddcc1 (Vth = 2 VC - I, X1 = Q) ----------------------->|     |       |
 |   +--------------------------------------------------------+     |       |
 |   +---------------------- integrator ----------------------+     |       |
 +---| ddcc4 (Vth = Q)   X4 --+-- X5   ddcc5 (Vth = VREF)     |<----+       |
     |   Z5 --> C2 + Rz at I (cap_cmim, rppd)                 |             |
     +--------------------------------------------------------+             |
  I --> squarer --> PH0, PH180        Q --> squarer --> PH90, PH270
```

The design is described in the datasheet, GAUQ Quadrature Clock Macro. The findings of the design review and the tests that cover them are in GAUQ Design Review Findings, section 2, and each design failure met so far has a short note of its own in the design notes.

## Results

All figures below come from the schematic (transistors with junction areas and estimated wire loads), simulated with ngspice by `signoff run signoff/gauq.toml` in the run named in the table. No block is drawn yet, so no figure comes from an extracted layout. The model and the test logic are not built yet.

The table below gives the worst value of each locked row over the corners and codes it covers, from the whole sign-off run that .ci/run made on a clean clone of commit aa46f96 on 2026-12-24 (`signoff run signoff/gauq.toml -j 8`, schematic, 8 cores). Its last line was SIGNOFF OPEN: every row that is not met stands in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: frequency at tt, code 16 | 3 to 6 MHz | 5.68 MHz | tt | met |
| function_corners: valid cycles, code 16 | at least 8 | 13 | tt | met |
| tune_low: code 0 | at most 3 MHz | 2.42 MHz | ff_hot | met (schematic all-pass) |
| tune_high: code 31 | at least 6 MHz | 6.44 MHz | ss_cold | met (schematic all-pass) |
| quadrature, every code | at most 3 deg | 0.59 deg | ss_cold, code 28 | met |
| spacing, every code | 85 to 95 deg | 83.7 deg | ss_cold, code 31 | missed (27 of 384 values, all at ss_cold) |
| spacing_mismatch, 30 samples | 85 to 95 deg | 9 samples stop | tt, code 16 | missed |
| harmonics, code 16 | at most -25 dBc | -31.7 dBc | tt | met |
| startup, codes 0 and 31 | at most 20 us | 8.3 us | ss_cold, code 31 | met |
| power, code 16 | at most 600 uW | 222 uW | tt | met |
| model_agreement | at most 3 % | not built | | open |
| duty (stretch), every code | 48 to 52 % | 51.5 % | ss_cold, code 0 | met |
| ddcc_stability, codes 0 and 31 | at least 60 deg | 62.6 deg | tt, code 0 | met |
| bias_startup | at most 5 us | 1.65 us | ss_cold | met |
| logic and flow rows | | not built | | open |

The rows of the project's own (conveyor headroom over the input range, harmonics at ss_cold and ff_hot, amplitude within 20 % over the code at each corner) are met in the same run, and squarer_offset is missed (sigma 15.6 mV against 0.9 mV).

The whole list of figures, for every code and corner, is written by each run to build/signoff/gauq/spec/table.md. What is not met stands in signoff/pending, which CI prints.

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
| `make test` | Runs the measurement and rule-check tests, draws the all-pass section (`make layout`), measures LU.b and the wide-line spacing on it (`make rules`), then `signoff run` whole on every configuration in signoff/ (allpass.toml, gauq.toml), prints signoff/pending, and fails on SIGNOFF FAIL or ERROR. CI runs this through .ci/run. |

Two longer runs are kept out of CI; their tables are recorded in GAUQ Crossings and Changes of State:

| Command | What it does |
|---|---|
| `make crossings` | The shortest bench of each block at the crossings of the specified ranges (benches/crossings.toml), table in build/crossings.md |
| `make recovery` | The macro after a code change, a 1 us low pulse on EN and a 100 us supply ramp at the four corners (benches/recovery.toml), table in build/recovery.md |

One bench at one corner can be run while designing with `signoff sim signoff/gauq.toml BENCH --corner tt --samples 0 --at code=16`.

## CI time

The whole sign-off run (126 osc runs including 30 mismatch samples, 6 startup runs, 3 spectrum runs, the conveyor and bias benches, 30 squarer samples and the planted fault) took 15.3 minutes on 8 cores and 110 core-minutes of CPU in the same run, and .ci/run as a whole took 15.5 minutes. On 2 cores it would take about 55 minutes, an estimate from the core-minutes that was not run. The slowest benches are startup (about 2 minutes each, 21.5 us of transient) and osc at low codes (about 1 minute each); an osc run averages 40 s.

## Layout

| Path | Contents |
|---|---|
| cells/ | One hand-written subcircuit a block: ddcc, allpass, iref, tdac, squarer, gauq |
| layout/ | allpass.py, the KLayout script that draws the all-pass section; merge_parallel.py, which writes Magic's extraction of it with each group of parallel units as one transistor with m (`make extract`); check_rules.py, the LU.b and wide-line spacing check |
| benches/ | ngspice decks, the waveform measurements in benches/measure/, and the configurations of the runs outside CI (crossings.toml, recovery.toml) |
| signoff/ | gauq.toml and allpass.toml, the locked limits gauq.limits.toml and allpass.limits.toml (unchanged copies) and the open list pending |
| tests/ | Tests of the measurements, the rule check and the merge script, their inputs (tests/cases/), the planted faults (tests/faults/) and the sign-off script |
| doc/ | Datasheet, design review findings, the crossings and changes of state, design notes (doc/notes/) and plots with their generators (doc/plots/) |
