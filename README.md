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

All figures come from the schematic with estimated wire loads, in the `signoff run` of
`.ci/run` on a clean clone of commit c5929b6 (2026-12-23, 1201 s of wall time on 8
cores). The typical column is tt, 1.2 V, 27 °C and 1.0 GHz. The worst column is the worst
of tt, ss_cold, ss_hot and ff_cold at 0.9, 1.0 and 1.1 GHz, where the row is judged at
every corner. The core is not drawn in this release, so no figure comes from an extracted
layout. The start-up row comes from `signoff sim signoff/jewel.toml startup` at each
corner on commit a9db4ca, where the bench starts the whole macro. It takes 9.4 to 11.0 min
of CPU at each corner.

| figure | limit | typical | worst | bench |
|---|---|---|---|---|
| outputs in their slot (phases_ok) | 16 | 16 | 16 | top |
| maximum step error | 5° | 0.71° | 2.19° (ff_cold, 0.9 GHz) | top |
| RMS step error | 2° | 0.43° | 1.35° (ff_cold, 0.9 GHz) | top |
| INL | 6° | 0.57° | 2.09° (ff_cold, 0.9 GHz) | top |
| 3-sigma step error, 20 mismatch samples | 6° | missed, far over (see below) | | top |
| duty-cycle deviation | 4 % | 1.49 % | 3.08 % (ss_cold, 1.1 GHz) | top |
| supply power at 1.2 V, 27 °C, 1.0 GHz, load flip-flops excluded | 28 mW | 23.7 mW | | top |
| test-mode delay error | 8 % | 0.25 % (CODE 193) | 1.35 % (ff_cold) | tmode |
| bias loop phase margin, whole macro on VBN | 60° | 84.4° | 82.2° (ff_cold) | loop |
| start-up time, whole macro from a supply ramp | 1000 ns | 93.0 ns | 187 ns (ss_hot) | startup |

The mismatch row is missed by a wide margin. Of the 20 samples, 2 gave no settled output,
and the other 18 gave maximum steps of 14.3 to 43.8° (mean plus three sigma about 46°).
The duty error of I' and Q' has a sigma of 11.4° under mismatch, and the converter's delay
a sigma of 21.7 ps (c2c bench), which this circuit does not address.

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

`make tmode-constants` runs the tmode bench at typical and writes the ring constants to
benches/tmode_constants.inc, which the bench includes at every corner.

## Open items

signoff/pending lists every row that is not met and every part that is not built yet: the
mismatch row and the rows of the review of the first cut that need the ac-coupled paths
and a new converter, the phase-error model, the counter's bench, reset test and flow, the
drawn core, the datasheet and three planted faults. An ac-coupled candidate of the core
was built and measured but not adopted, because it missed corner rows that this circuit
meets. Its three recorded attempts at the mismatch row, and every other design failure,
are in doc/design_notes.rst.
