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
 I ─► LPF ─► LIM ×5 ─► LPF ─► DRV (5 units) ─► I'          (the same path for Q)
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

All figures come from the `signoff run` of `.ci/run` on a clean clone of commit 2796856
(2026-12-23, 2052 s of wall time on 8 cores). The top rows simulate the schematic core
with the wire loads taken from the drawn core's extraction. Only core_step_error
simulates the extracted layout. The typical column is tt, 1.2 V, 27 °C and 1.0 GHz. The
worst column is the worst of tt, ss_cold, ss_hot and ff_cold at 0.9, 1.0 and 1.1 GHz,
where the row is judged at every corner.

| figure | limit | typical | worst | bench | netlist |
|---|---|---|---|---|---|
| outputs in their slot (phases_ok) | 16 | 16 | 16 | top | schematic |
| maximum step error | 5° | 1.13° | 2.21° (ss_hot, 1.1 GHz) | top | schematic |
| RMS step error | 2° | 0.64° | 1.24° (ss_cold, 1.1 GHz) | top | schematic |
| INL | 6° | 1.29° | 2.38° (ss_cold, 1.1 GHz) | top | schematic |
| 3-sigma step error, 20 mismatch samples | 6° | missed (see below) | | top | schematic |
| duty-cycle deviation | 4 % | 1.55 % | 3.21 % (ss_cold, 1.1 GHz) | top | schematic |
| supply power at 1.2 V, 27 °C, 1.0 GHz, load flip-flops excluded | 28 mW | 23.9 mW | | top | schematic |
| test-mode delay error | 8 % | 0.20 % | 1.91 % (ss_hot) | tmode | schematic |
| bias loop phase margin, whole macro on VBN | 60° | 84.4° | 82.3° (ff_cold) | loop | schematic |
| start-up time | 1000 ns | 57.5 ns | 143 ns (ss_hot) | startup | schematic |
| maximum step error at the interpolator outputs | 5° | 2.55° | 3.29° (ss_cold, 1.1 GHz) | core | extracted |

The mismatch row is missed by a wide margin: 13 of the 20 samples gave no settled output,
and the duty error of I' and Q' has a sigma of 37.3° under mismatch, because the five
limiters of each path are dc coupled. The converter's delay sigma is 21.7 ps (c2c bench).
The drawn core (layout below, `make layout-png`) has zero DRC errors and an LVS match.

![jwl_core layout](doc/jwl_core_layout.png)

## Running

The main job runs the whole circuit once at typical (tt, 1.0 GHz, 50 % input duty) and
prints the sixteen phases and the steps. It exits 0 when the run worked, whatever the
figures:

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
| python3 with numpy and pytest | measure/phase.py, the tools and their tests |
| OpenROAD flow scripts ($FLOW_HOME) | the test-mode counter from RTL to a routed layout, flow/ |

`make flow` takes the counter through the kit's stock OpenROAD flow into build/flow and
prints its worst setup and hold slack over the slow and fast corners and its violations
after detailed routing. The flow bench of signoff/jewel.toml runs the same two steps.

The phase-error model and its bench are described in doc/model.rst. Its long records,
the step error from 0.8 to 1.2 GHz and every BTRIM code at every corner, run outside CI:

    make model-records

`make tmode-constants` runs the tmode bench at typical and writes the ring constants to
benches/tmode_constants.inc, which the bench includes at every corner.

## Open items

signoff/pending lists every row that is not met and every part that is not built yet: the
mismatch row and the rows of the review of the first cut that need the ac-coupled paths
and a new converter, the counter's bench, reset test and flow, the drawn core, the
datasheet and the planted logic fault. An ac-coupled candidate of the core
was built and measured but not adopted, because it missed corner rows that this circuit
meets. Its three recorded attempts at the mismatch row, and every other design failure,
are in doc/design_notes.rst.
