Jewel datasheet
===============

Jewel is a sixteen-phase clock generator hard macro in IHP SG13G2 for the PWM and
timer-capture unit of a microcontroller. A differential clock of 0.9 to 1.1 GHz enters and
sixteen CMOS phases leave, OUT[k] rising k·T/16 after OUT[0], 62.5 ps apart at 1 GHz.
There is no loop to lock. A short line of CML units delays the clock by about 90°. The sum
and the difference of the line's ends give I and Q, which stay in quadrature whatever the
delay. Limiters remove their amplitude ratio, and eight weighted interpolators split the
quadrants from I to Q and from Q to −I. A CML-to-CMOS converter on each interpolator output
and its complement gives the sixteen outputs.

Block diagram
-------------

.. code-block:: text

    CLKP/N ─► TMUX ─► D0 ─► BUF ─A─► U1 ─► U2 ─► U3 ─B─► D1 ─┬─► C2C ─► RCLK ─► counter ─► CODE
    (50 Ω)     ▲                                               │
               └──────────── test ring (TEST = 1) ─────────────┘
    A, B ─► I = A + B, Q = B − A                    (two 17:17 interpolators)
    I ─► LPF ─► LIM ×6 ─► PRE (2 units) ─► LPF ─► DRV (5 units) ─► I'   (the same path for Q)
    I', Q', −I', −Q' ─► 8 interpolators, 0 to 157.5° behind I' ─► 2 × C2C each ─► OUT[k], OUT[k+8]
    IREF ─► RBIAS ─► VBN to every CML tail          BTRIM[2:0] sets the swing

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLKP, CLKN
     - input
     - differential clock, 0.9 to 1.1 GHz, rail to rail from 50 Ω with 40 ps edges
   * - IREF
     - input
     - reference current, 50 µA drawn out of the pin by a sink to VSS
   * - BTRIM[2:0]
     - input
     - swing trim of every CML stage, static, default 100
   * - TEST
     - input
     - 1 closes the delay line into a ring for the test mode
   * - OUT0 to OUT15
     - output
     - CMOS phases, OUT[k] k·22.5° behind OUT0, each for one sg13g2 flip-flop clock pin and
       20 fF
   * - RCLK
     - output
     - CMOS copy of the line's output D1, the ring clock in test mode
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

The test-mode counter (rtl/jwl_tm_counter.sv) is a standard-cell block beside the macro.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - RCLK
     - input
     - ring clock from the macro
   * - TCLK
     - input
     - tester clock, 5 MHz
   * - RST_N, TEST
     - input
     - either low clears the counter
   * - CODE[9:0]
     - output
     - RCLK periods in one TCLK period, to within one count
   * - VALID
     - output
     - high when CODE holds a finished count

BTRIM scales the reference swing VSW of the replica bias by 0.8 + 0.05·code, so code 000
gives −20 % and code 111 gives +15 %. Only code 100 is specified, and every figure in this
datasheet is taken at it. Code 000 fails at ss_hot and 1.1 GHz on the extracted core,
where 5 of the 16 outputs leave their slots (``signoff sim`` of the top bench on the
extracted core, commit e505323).

.. list-table::
   :header-rows: 1

   * - BTRIM
     - swing against the default
   * - 000
     - −20 %
   * - 001
     - −15 %
   * - 010
     - −10 %
   * - 011
     - −5 %
   * - 100
     - 0 (default)
   * - 101
     - +5 %
   * - 110
     - +10 %
   * - 111
     - +15 %

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - minimum
     - typical
     - maximum
   * - supply VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - junction temperature
     - −40 °C
     - 27 °C
     - 105 °C
   * - input frequency
     - 0.9 GHz
     - 1.0 GHz
     - 1.1 GHz
   * - IREF
     -
     - 50 µA
     -

The corners are tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C), ss_hot (1.08 V, 105 °C) and
ff_cold (1.32 V, −40 °C), with the kit's worst-case resistors and capacitors on the slow
corners and best-case ones on the fast corner.

Characteristics
---------------

The table gives every row of the sign-off, with its least, typical and greatest value over
the corners and frequencies at which the row is judged, from the `signoff run` of
`.ci/run` on a clean clone of commit 1aefbcb (tools/datasheet.py, ``make datasheet``).
Typical is tt at 1.0 GHz and 50 % input duty, or the first tt point of a row that is not
judged at 1.0 GHz; a row judged on mismatch samples alone has no typical value. The
netlist column says whether the figure comes from the schematic (with wire loads taken
from the drawn core's extraction), the extracted layout of the core, the model, the RTL
or the routed counter. The status is the sign-off's verdict on the row; stretch marks a
row that the specification gives as a stretch target. Rows judged on 20 mismatch samples give their
statistic.

.. include:: datasheet_rows.rst

The output phases at 1.0 GHz at each corner, the step error against frequency and the
output duty cycle. The step-error curve is the model's record at tt from 0.8 to 1.2 GHz in
10 MHz steps (doc/model_sweep.txt, ``make model-sweep``, model figures), drawn with the
top runs' maximum step from 0.8 to 1.2 GHz at each corner (schematic figures):

.. image:: datasheet_phases.png

.. image:: datasheet_step.png

.. image:: datasheet_duty.png

The maximum step error under mismatch at tt (20 fixed-seed samples). A sample gives a step
error when every output settles, in its slot or not; the title counts those that did. In
the run cited, 8 samples gave none, and the 12 others had 3 to 16 outputs in their slots:

.. image:: datasheet_mismatch.png

Test mode
---------

With TEST high the mux closes the line into a ring of the mux and six CML units, three of
them the line's units between A and B. The counter counts ring periods over one TCLK period
(200 ns), and the unit delay follows from the code:

.. math::

   t_d = r \left( \frac{T_\mathrm{TCLK}}{2\,\mathrm{CODE}} - t_\mathrm{fixed} \right) / 6

with the ring constants of benches/tmode_constants.inc, t_fixed = 108.70 ps (the mux delay)
and r = 0.9892 (the line's unit delay over the ring's), both from the tt run of the test
bench. The procedure is:

1. Hold RST_N low, apply the supply, IREF and BTRIM.
2. Raise TEST, then stop the input clock, or leave it running.
3. Release RST_N and apply TCLK.
4. Wait for VALID and read CODE.

.. image:: datasheet_tmode.png

Start-up
--------

The macro needs no start-up device. The replica bias's OTA takes its tail current from a
resistor, not from VBN, and each converter's reference resistor always feeds its diode, so
neither loop has a state without current. Row startup asks for settled outputs within
1 µs. Its bench ramps the bias, one unit and one converter. A whole-macro start-up bench
from a supply ramp, kept out of CI for its run time, settled in 49 to 187 ns over the
corners on an earlier four-unit line (doc/design_notes.rst).

Power
-----

The macro draws 23.5 mW (19.6 mA) at tt, 1.2 V and 1.0 GHz, the load flip-flops excluded
(row power, schematic, the CI run of 8f86d3d). The breakdown below follows from the design
currents of each block at tt, not from a simulation of each block, and the converters'
figure from the c2c bench. It adds up to about 20.5 mA, so the CML tails carry somewhat
less than their design current at tt. That difference was not broken down.

.. list-table::
   :header-rows: 1

   * - block
     - current
   * - line, six units
     - 1.5 mA
   * - tap loads of the line, four jwl_tap cells
     - none
   * - mux
     - 0.25 mA
   * - quadrature stage, two 17:17 cells
     - 1.5 mA
   * - limiters, twelve units
     - 3.0 mA
   * - pre-drivers, four units
     - 1.0 mA
   * - drivers, ten units
     - 2.5 mA
   * - eight interpolators
     - 6.0 mA
   * - seventeen converters, 279 µA each in the c2c bench at tt with their output load (CI run of 8f86d3d)
     - 4.7 mA
   * - total
     - about 20.5 mA

Layout
------

The core (line with its tap loads, quadrature stage, low-pass sections, limiters,
pre-drivers, drivers and interpolators)
is drawn by layout/jwl_core.py from the kit's parametric cells, with zero DRC errors and an
LVS match. Every part of each N+ diffusion lies within 20 µm of a substrate tie, as LU.b
requires. The kit's deck checks LU.b only for whole shapes, so ``make latchup``
(tools/latchup.py, part of ``make test``) measures each part. The converters, mux and bias
are not drawn yet.

.. image:: jwl_core_layout.png

Not met
-------

The rows marked missed in the table above are not met, and signoff/pending lists each with
its figure. The largest are the step error under mismatch, where 8 of the 20 samples give
no settled output and the other 12 give 13.7 to 40.3 deg, because offsets add up along the
six dc-coupled limiters of each path (the duty error of I' and Q' has a sigma of 27.4 deg);
the input-duty rows, where a clock at 45 or 55 % duty loses the outputs for the same
reason; and the converter rows, where the converter takes 493 ps at tt against 150 ps. An
ac-coupled candidate core that met the I/Q duty figure but missed corner rows that this
circuit meets, and the converter candidates, are described in doc/design_notes.rst with
the other design failures.

The top rows come from the schematic core with estimated wire loads; the specification
states the step and RMS errors on the extracted core. At ss_hot, 1.1 GHz and at tt, 1.0 GHz
the extracted core's step, RMS and duty errors are larger than the table's, and at ss_hot and
1.1 GHz INL fails (6.23° against 6°), with a step of 3.68°, an RMS error of 1.92° and a duty
error of 3.12 %. At tt and 1.0 GHz the extracted core gives a step of 1.55°, an RMS error
of 0.99° and a duty error of 0.50 %, against 1.19°, 0.82° and 0.36 % in the table; its INL
there is 1.03°. At ss_hot, 1.0 GHz and at ss_cold, 1.1 GHz the step, RMS, INL and duty rows
are met (INL 3.07° and 2.75°). All four points are ``signoff sim`` runs of the top bench with
the extracted core in place of the schematic core, on commit e505323; the other corners and
frequencies were not run on the extracted core.

step_error_wide, a stretch target, is met on the schematic core. On the extracted core it
fails at ss_hot and 1.2 GHz, where outputs leave their slots (8 of 16 in their slot, a
maximum step of 7.64° against 6°, the same kind of run on commit e505323).
