# Jewel

Jewel is a sixteen-phase clock generator hard macro in IHP SG13G2 for the PWM and
timer-capture unit of a microcontroller. A differential clock of 0.9 to 1.1 GHz enters, and
sixteen CMOS phases leave, OUT[k] rising k·T/16 after OUT[0] (62.5 ps steps at 1 GHz). There
is no loop to lock. A short line of CML units delays the clock by about 90°, the sum and the
difference of the line's ends give I and Q in quadrature whatever the delay, limiters remove
their amplitude ratio, and eight weighted interpolators split the quadrants from I to Q and
from Q to −I. The circuit is sg13_lv MOS with rppd loads, for 1.08 to 1.32 V and −40 to
105 °C.

## Block diagram

```
 CLKP/N ─► TMUX ─► D0 ─► BUF ─A─► U1 ─► U2 ─► U3 ─B─► D1 ─┬─► C2C ─► RCLK ─► counter ─► CODE
 (50 Ω)     ▲                                               │
            └──────────── test ring (TEST = 1) ─────────────┘
 A, B ─► I = A + B, Q = B − A                    (two 17:17 interpolators)
 I ─► LPF ─► LIM ×6 ─► PRE (2 units) ─► LPF ─► DRV (5 units) ─► I'   (the same path for Q)
 I', Q', −I', −Q' ─► 8 interpolators, 0 to 157.5° behind I' ─► 2 × C2C each ─► OUT[k], OUT[k+8]
 IREF ─► RBIAS ─► VBN to every CML tail          BTRIM[2:0] sets the swing
```

| cell | function |
|---|---|
| jwl_cml_unit | NMOS pair on rppd loads, 250 µA tail; line unit, limiter, pre-driver and driver |
| jwl_tap | load of the line's unused taps, NMOS gates in inversion, no current |
| jwl_lpf | three RC sections of rppd and cap_cmim, identical on I and Q |
| jwl_pi24, jwl_pi22, jwl_pi17 | interpolators with tail weights 24:0, 22:9 and 17:17 out of 34 positions |
| jwl_c2c | CML-to-CMOS converter: preamplifier, mirror stage and three inverters, with its own reference |
| jwl_rbias | replica bias: IREF across an rppd string sets the swing, an OTA sets VBN |
| jwl_tmux | CML 2:1 mux, the clock or the test ring |
| jwl_line, jwl_core, jwl_top | the levels: line, drawn core, whole macro |
| rtl/jwl_tm_counter.sv | test-mode counter, synchronised window of one TCLK period |

## Results

The figures come from the `signoff run` of `.ci/run` on a clean clone of commit 1aefbcb
(2026-12-25). The top rows simulate the schematic core with the wire loads taken from the
drawn core's extraction; core_step_error simulates the extracted layout of the core; the
model row compares the Python model with a top run. Typical is tt, 1.2 V, 27 °C and
1.0 GHz. The worst column is the worst of tt, ss_cold, ss_hot and ff_cold at 0.9, 1.0 and
1.1 GHz where the row is judged at every corner. The datasheet (doc/datasheet.rst) gives
every row.

| figure | limit | typical | worst | bench | from |
|---|---|---|---|---|---|
| outputs in their slot (function) | 16 | 16 | 16 | top | schematic |
| maximum step error (step_error) | 5° | 1.19° | 2.10° (ss_cold, 1.1 GHz) | top | schematic |
| RMS step error (rms_error) | 2° | 0.82° | 1.53° (ss_cold, 1.1 GHz) | top | schematic |
| INL (inl) | 6° | 1.69° | 2.96° (ss_cold, 1.1 GHz) | top | schematic |
| maximum step error at the interpolator outputs (core_step_error) | 5° | 2.20° | 2.90° (ss_hot, 1.1 GHz) | core | extracted |
| 3-sigma step error, 20 mismatch samples (step_error_mismatch) | 6° | missed: 8 samples unsettled, 12 at 13.7 to 40.3° | | top | schematic |
| duty-cycle deviation (duty_cycle) | 4 % | 0.36 % | 0.86 % (ss_cold, 0.9 GHz) | top | schematic |
| power at 1.2 V, 27 °C, 1.0 GHz, load flip-flops on their own supply (power) | 28 mW | 23.5 mW | | top | schematic |
| test-mode delay error (testmode_delay) | 8 % | 0.19 % | 2.42 % (ss_hot) | tmode | schematic |
| bias loop phase margin, whole macro on VBN (bias_stability) | 60° | 84.0° | 81.8° (ff_cold) | loop | schematic |
| start-up time (startup) | 1000 ns | 57.5 ns | 143 ns (ss_hot) | startup | schematic |
| model against top run, RMS step error (model_agreement) | 0.5° | 0.24° | | model | model and schematic |
| added jitter, stretch target, missed (jitter) | 400 fs | 1625 fs | 2382 fs (ss_hot) | model | estimate from .noise on the schematic |
| counter bench failures and unknowns after reset (logic_bench, logic_reset) | 0 | 0 and 0 | | logic | RTL in Icarus |
| counter setup and hold slack, 0.65 ns, 5 % derate (flow_setup, flow_hold) | 0 ns | 0.0105 and 0.1236 ns | | flow | routed counter |
| drawn core DRC errors and LVS | 0, match | 0, match | | drc, lvs | layout |

The mismatch row is missed by a wide margin, with the rows of the review that need
ac-coupled I and Q paths and a faster converter (signoff/pending lists each with its
figure). The six limiters of each path are dc coupled, so offsets add up along them: the
duty error of I' and Q' has a sigma of 27.4° under mismatch, and an input clock at 45 or
55 % duty loses the outputs. The converter takes 493 ps at tt against 150 ps, with a delay
sigma of 16.7 ps. On the extracted core the macro keeps its 16 phases at ss_hot and
1.1 GHz, but its INL there is 6.23° against 6° (`signoff sim` of commit e505323 with the
core's layout key put back in a scratch copy), so the top rows still run the schematic
core. The counter, through the kit's OpenROAD flow, fits a 91.2 by 94.5 µm die with
1822 µm² of cells at 58 % utilisation of its core (the flow bench's run in the same CI
run, 6_report.log).

![jwl_core layout](doc/jwl_core_layout.png)

## Running

The main job runs the whole circuit once at typical (tt, 1.0 GHz, 50 % input duty) and
prints the sixteen phases and the steps. It exits 0 when the run worked, whatever the
figures:

    make top

The tests run the unit tests of the measurement code, the model and the tools, the
latch-up spacing of the drawn core, and then the whole sign-off of the macro and the drawn
core (`make -j2 test`; `.ci/run` calls it, and prints its wall time and the longest
ngspice runs):

    make test

The clean-clone run of commit 1aefbcb took 2594 s of wall time on 8 cores, over the
30 minutes that CI aims at, with no other run of this project beside it. Its longest
ngspice runs, the top bench at ss_cold, took 302 to 316 s of CPU each. The same decks took
224 to 232 s in the run of commit 5f0db54 (1793 s of wall time), 210 s in the run of
ad8c560 (1758 s) and 159 s in the run of 8f86d3d (1300 s), so the wall time follows
the CPU time that each ngspice run gets on the machine. Earlier runs took 1461 to 1813 s
(design notes).

`make top` took 96 s of CPU and 95 s of wall time on a clean clone of commit 8f86d3d,
beside the model's frequency record. A top run at tt on the extracted core took 165 s of
CPU on commit f729a65, beside other runs.

Other targets:

| target | what it does |
|---|---|
| `make datasheet` | tables and curves of doc/datasheet.rst from the last `signoff run` of each configuration and doc/model_sweep.txt (generated files, committed with tools/datasheet.py) |
| `make layout`, `make extracted` | the drawn core (layout/jwl_core.py) and its extraction with merged fingers |
| `make latchup` | LU.b on the drawn core for each part of every N+ diffusion (tools/latchup.py) |
| `make layout-png` | doc/jwl_core_layout.png |
| `make flow` | the counter through the kit's stock OpenROAD flow, with its slacks and violations |
| `make tmode-top` | test mode on the whole macro once per corner beside the reduced bench, doc/tmode_top.rst |
| `make tmode-constants` | the ring constants of benches/tmode_constants.inc from the tmode bench at typical |
| `make model-records` | the model's long records: `model-sweep` (0.8 to 1.2 GHz in 10 MHz steps, doc/model_sweep.txt) and `model-btrim` (every BTRIM code at every corner); doc/model.rst |

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command (signoff/jewel.toml for the macro, signoff/jewel_core.toml for the drawn core); it runs every bench at every corner and judges the figures, DRC, LVS and the planted faults. Only SIGNOFF PASS on its last line is signed off |
| ngspice 45 | every bench, with the IHP SG13G2 kit under $PDK_ROOT |
| Icarus Verilog | the test-mode counter inside the tmode bench through d_cosim, its logic bench and its reset test |
| KLayout | the core layout script, its picture, and the kit's DRC deck (run by signoff) |
| Magic and Netgen | the core's extraction and LVS (run by signoff) |
| OpenROAD flow scripts ($FLOW_HOME), with Yosys | the counter from RTL to a routed layout, flow/ |
| python3 with numpy and pytest | measure/phase.py, the model, the tools and their tests (`.ci/run` installs them in build/venv) |
| matplotlib | the datasheet's curves only (`make datasheet` installs it in build/plotvenv) |

## Open items

signoff/pending lists every row that is not met and every part not yet built, each with its
figure: the mismatch row, the I/Q duty under mismatch, the input-duty rows, quadrature,
harmonic, interpolator amplitude, the 22:9 interpolator angle and the converter rows; the
larger interpolator pairs and tails (FC2, FC3), the whole-macro start-up bench in CI
(FC8) and the top rows on the extracted core (DR12). An
ac-coupled candidate core met the I/Q duty figure but missed corner rows that this circuit
meets, so it was not adopted. Its three recorded attempts at the mismatch row, and every
other design failure, are in doc/design_notes.rst; doc/design_review.rst gives each
finding of the design review with its test or run and its status.
