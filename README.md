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
 CLKP/N ─► TMUX ─► D0 ─► BUF ─A─► U1 ─► U2 ─► U3 ─► U4 ─B─► D1 ─┬─► C2C ─► RCLK ─► counter ─► CODE
 (50 Ω)     ▲                                                      │
            └──────────────── test ring (TEST = 1) ───────────────┘
 A, B ─► I = A + B, Q = B − A                    (two 17:17 interpolators)
 I ─► LPF ─► LIM ×4 ─► LPF ─► DRV (5 units) ─► I'          (the same path for Q)
 I', Q', −I', −Q' ─► 8 interpolators, 0 to 157.5° behind I' ─► 2 × C2C each ─► OUT[k], OUT[k+8]
 IREF ─► RBIAS ─► VBN to every CML tail          BTRIM[2:0] sets the swing
```

| cell | function |
|---|---|
| jwl_cml_unit | NMOS pair on rppd loads, 250 µA tail; line unit, limiter and driver |
| jwl_lpf | three RC sections of rppd and cap_cmim, identical on I and Q |
| jwl_pi24, jwl_pi22, jwl_pi17 | interpolators with tail weights 24:0, 22:9 and 17:17 out of 34 positions |
| jwl_c2c | self-biased CML-to-CMOS converter with output inverters |
| jwl_rbias | replica bias: IREF across an rppd string sets the swing, an OTA sets VBN |
| jwl_tmux | CML 2:1 mux, the clock or the test ring |
| jwl_line, jwl_core, jwl_top | the levels: line, drawn core, whole macro |
| rtl/jwl_tm_counter.sv | test-mode counter, synchronised window of one TCLK period |

## Results

Schematic figures with estimated wire loads, from `signoff sim signoff/jewel.toml top
--corner tt --at fin=1e9 --samples 0` (top bench, typical, 1.2 V, 27 °C, 1.0 GHz) and the
bench runs named beside them. The corners are in the sign-off report of the last CI run
(build/signoff/jewel/report.json) and in doc/design_review.rst.

| figure | limit | typical | run |
|---|---|---|---|
| outputs in their slot (phases_ok) | 16 | TOP_PHASES | top, tt, 1.0 GHz |
| maximum step error | 5° | TOP_STEP | top, tt, 1.0 GHz |
| RMS step error | 2° | TOP_RMS | top, tt, 1.0 GHz |
| INL | 6° | TOP_INL | top, tt, 1.0 GHz |
| duty-cycle deviation | 4 % | TOP_DUTY | top, tt, 1.0 GHz |
| supply power | 28 mW | TOP_POWER | top, tt, 1.0 GHz |
| test-mode delay error | 8 % | TMODE_ERR | tmode, tt |
| bias loop phase margin | 60° | LOOP_PM | loop, tt |
| start-up time | 1000 ns | STARTUP_NS | startup, tt |

## Running

The main job runs the whole circuit at typical and prints the sixteen phases and the steps:

    make top

The tests run the measurement code's unit tests and then the whole sign-off; `.ci/run`
calls this:

    make test

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command; it runs every bench at every corner and judges the figures. Only SIGNOFF PASS on its last line is signed off |
| ngspice 45 | every bench, with the IHP SG13G2 PDK under $PDK_ROOT |
| Icarus Verilog | the test-mode counter inside the tmode bench, through d_cosim |
| python3 with numpy and pytest | measure/phase.py and its tests |

## Open items

signoff/pending lists every row that is not met and every part that is not built yet (the
phase-error model, the counter's bench, reset test and flow, the drawn core, the datasheet
and the planted faults). Design failures met so far are in doc/design_notes.rst.
