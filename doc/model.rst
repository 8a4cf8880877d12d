Phase-error model
=================

model/jewel_model.py computes the sixteen output phases from a handful of block
parameters, and model/bench.py, the command bench ``model`` in signoff/jewel.toml, takes
those parameters from its own block benches at the run's corner, runs the model, runs the
whole circuit once and compares the two. The block benches simulate the schematic cells
with their estimated wire loads. The top run simulates the schematic core with its
estimated wire loads (cells/jwl_core.spice), as the top bench does.

Equations
---------

The line delays the clock by the line phase, the sum of the three unit delays from A to B
times 360 degrees times the input frequency. With A = 1 and B = g exp(-j phi), the
quadrature stage gives I = A + B and Q = B - A. Q lags I by exactly 90 deg whenever B is a
delayed copy of A (g = 1), whatever phi, and the amplitude ratio of I and Q is cot(phi/2).
An amplitude mismatch of A and B (g from the line bench) leaves a quadrature error, which
the model takes from the two phasors.

The limiters remove most of the I/Q amplitude ratio, and their delay depends on the
amplitude they are driven with (AM-PM), so the larger I and the smaller Q leave them with
a second quadrature error. The path bench drives the quadrature stage with two equal sines
at the line phase, so its I'-Q' separation at the trunks holds the AM-PM alone. At the
trunks I' = 1 and Q' = r exp(-j(90 deg + delta)), where delta is the sum of both errors and
r the amplitude ratio left after limiting. Each trunk carries a third harmonic, kept as a
complex ratio in the wave's own time frame (V3 |V1|^2 / V1^3), so that it does not depend
on where the wave sits in time.

Interpolator k sums its A and B inputs with weights (a, b). The weights are not the tail
ratios but those that give the cell's measured angle with ideal sines in quadrature, so the
model carries each cell's weight error, and the mirrored 22:9 cell has its own. The
fundamental at the output is a A1 + b B1. The third harmonic at the output is the weighted
sum of the input harmonics, scaled by the measured response of a pair and its load to an
input harmonic, plus the harmonic that the cell adds to pure sines, measured on each cell.
The phase at the interpolator output is the rising zero crossing of the fundamental and the
harmonic together, found by Newton steps from the crossing of the fundamental.

The converter follows the fundamental of its input and only part of the harmonic: the
model finds the crossing of the fundamental plus the harmonic times the converter's
complex share, measured on a pi24 fed with a known harmonic in two phases. The converter
delay changes with the fundamental's amplitude by the measured slope. Only odd harmonics
are modelled, so OUT[k + 8] is OUT[k] plus 180 deg and the duty cycle is not modelled.
Steps, RMS error and INL are taken by measure/phase.py's own functions.

With exact weights and no error the steps are zero. A quadrature error delta gives a phase
error of delta sin^2(theta) and an amplitude ratio 1 + epsilon gives (epsilon/2) sin(2 theta),
as tests/test_model.py checks together with the crossing shift of a third harmonic against
measure/phase.py on synthetic waveforms.

Parameters
----------

``model_parameters.txt`` in each run folder holds the parameters, one ``name = value`` a
line, and ``python3 model/jewel_model.py FILE`` recomputes the phases from it. A missing,
repeated, unknown or unreadable parameter stops the model. Values at tt, 1.2 V, 27 C,
1.0 GHz and BTRIM 100:

===============================  =============================  ==================
parameter                        value at tt                    bench
===============================  =============================  ==================
unit delays                      103.05, 103.29, 106.42 ps      line
line phase                       112.59 deg                     line
\|B\|/\|A\|                      0.9944                         line
quadrature error of the line     +0.35 deg                      line
limiter input I/Q                0.656                          path
I'-Q' separation (AM-PM)         86.27 deg                      path
Q'/I' at the trunks              1.0004                         path
trunk third harmonic             -26.1 dBc at -25.6 deg         path
angle pi24, pi22, pi17, pi22r    0.07, 22.67, 45.29, 67.59 deg  interpolator
third harmonic added by a cell   -39.8 to -28.5 dBc             interpolator
pair response to a harmonic      0.679 at 26.6 deg              interpolator
converter share of a harmonic    0.461 at 26.8 deg              interpolator
converter delay                  496 ps, +1.16 ps at 0.8 swing  interpolator
===============================  =============================  ==================

Bench
-----

The bench runs five ngspice decks in its run folder, one after the other on one thread.

==============  ============================================================  ============
deck            circuit                                                       CPU at tt
==============  ============================================================  ============
line            mux, line, quadrature stage, low-pass and two limiters         6 s
path            quadrature stage from two equal sines, both limiter paths,     17 to 23 s
                drivers, trunks, eight interpolators and their converters
pi              pi24, pi22, pi17 and mirrors from ideal quadrature at the      11 to 12 s
                trunk amplitude, each with its converter pair
noise           every stage at its balanced operating point, ``.noise``        4 s
top             benches/top.sp, schematic core with the wire estimates         134 to 149 s
==============  ============================================================  ============

A whole run took 3.1 to 3.2 min of CPU at tt. It prints ``rms_model_deg``, ``rms_top_deg``
(the top run's RMS step error from measure/phase.py), ``agree_deg`` (their difference,
row model_agreement) and ``jitter_fs`` (stretch row jitter). It exits 1 and prints none
of them when a deck fails, a record cannot be read, the top run is rejected as unsettled,
or the noise check below fails. Without SIGNOFF_FIN it runs at 1.0 GHz.

Jitter estimate
---------------

ngspice has no periodic noise analysis, so ``jitter_fs`` is an estimate from ``.noise``.
Each stage is biased at its crossing, both inputs at the common mode that the transient
benches give, and its differential output noise is integrated from 1 MHz to 50 GHz. That
noise divided by the stage's slope at its crossing in the transient benches is the stage's
jitter, and the stages along the path to one output are summed in quadrature: the mux and
five line units, the quadrature stage with its low-pass, six limiters, the pre-drivers
with the low-pass, the drivers on a trunk, an interpolator and a converter. The converter
is taken at its preamplifier output, because the mirror node after it has a gain of
hundreds at the balanced operating point, which a passing edge does not see. The mirror
node alone gave 3.15 ps at tt.

The noise deck runs on the Sparse 1.3 solver (``.options sparse``), because ngspice 45
refuses ``.noise`` under KLU ("Noise simulation is not (yet) supported with 'option
KLU'"). The bench fails unless the log shows "Using SPARSE 1.3 as Direct Linear Solver".
The kit's rppd is an r3_cmc OSDI model, so the deck also runs a lone 1 um by 5 um rppd
carrying 1 uA and the bench fails unless its noise from 0.1 to 1 GHz is within 0.8 to
1.25 of 4kTR. It gave 1.000 at every corner run.

Results
-------

The model bench ran in the `signoff run` of `.ci/run` on a clean clone of commit 8f86d3d:
the agreement row at tt and 1.0 GHz and the jitter row at every corner at 1.0 GHz. Model
figures come from the model on the schematic blocks, top figures from the bench's own top
run on the schematic core with the wire loads taken from the drawn core's extraction.

===========  ==========  ==========  ==========  ============  ===========  ===========
corner       model RMS   top RMS     agreement   jitter (fs)   model steps  top steps
===========  ==========  ==========  ==========  ============  ===========  ===========
tt           1.062 deg   0.824 deg   0.238 deg   1625          1.74 deg     1.19 deg
ss_cold      1.423 deg   1.101 deg   0.322 deg   1557          2.24 deg     1.46 deg
ss_hot       1.176 deg   0.981 deg   0.194 deg   2382          1.71 deg     1.45 deg
ff_cold      1.067 deg   0.796 deg   0.271 deg   1296          1.76 deg     1.26 deg
===========  ==========  ==========  ==========  ============  ===========  ===========

The agreement row (0.5 deg at tt, aim 0.3 deg) is met with 0.238 deg; it is judged at tt
alone, and the other corners agree within 0.33 deg. The model gives the larger error at
every corner. An earlier run of the bench on commit 1bb5234, whose top run used the
extracted core, gave 0.989 deg of top RMS at tt: at tt the model's phases then lay up to
2.6 deg from the top run's (OUT3 and OUT11), because the schematic line gives a line phase
near 107 deg and a quadrature error of -2.5 deg at the trunks where the extracted core
gives -1.2 deg, and because the model holds the swapped converters exactly half a period
apart. The model's converter parameters come from a converter driven by one clean pi24
output, so it does not follow a converter that loses its input (as the top run on the
extracted core did at ss_hot). The jitter estimate misses the stretch row's 400 fs at
every corner. At tt its largest single stage is the pre-drivers with the low-pass
(0.57 ps), where the low-pass leaves the slowest edge of the path, and the six limiters
together give 1.18 ps.

Planted fault
-------------

tests/faults/fault_circuit_model.patch draws the tail of pair b in jwl_pi17 with 15
positions in place of 17. Row interpolator_angle_17 catches it in the pi bench: on a
patched copy the angle was 42.57 to 43.03 deg over the four corners against 44 to 46 deg
(45.22 deg unpatched at tt). On the same copy the model bench at tt took a pi17 angle of
43.05 deg in place of 45.32 deg and its RMS error rose from 0.87 to 1.68 deg.

Long records
------------

``make model-records`` runs the model alone on its block benches, without the top run and
the noise, and writes a table of each record to build/records. Every figure below comes
from the model, none from a top run, at BTRIM 100 unless stated, and no point failed.

The step error against frequency (``make model-sweep``) ran at tt from 0.8 to 1.2 GHz in
10 MHz steps, 41 points, on commit 8f86d3d. ``make model-sweep`` writes the whole table to
doc/model_sweep.txt (generated, with its commit), from which the datasheet draws its
step-error curve.

==========  ================  ===========  ========================
fin (GHz)   max step (deg)    RMS (deg)    RMS at interpolator out
==========  ================  ===========  ========================
0.80        1.79              1.20         2.01
0.85        1.73              1.05         1.82
0.90        1.74              1.00         1.72
0.95        1.74              1.01         1.67
1.00        1.74              1.06         1.63
1.05        1.84              1.15         1.62
1.10        1.96              1.26         1.63
1.15        2.06              1.39         1.68
1.20        2.13              1.51         1.72
==========  ================  ===========  ========================

Over all 41 points the maximum step lies between 1.71 and 2.13 deg and the RMS error
between 0.98 and 1.51 deg, its least near 0.94 GHz. The RMS error at the interpolator
outputs is least near 1.06 GHz (1.60 deg) and greatest at 0.8 GHz (2.01 deg).

Every BTRIM code at every corner (``make model-btrim``) ran at 1.0 GHz, 32 points, on
commit 8f86d3d. Each point ran twice, once for each of the bench's two rows, and
model/records.py checks that both runs gave the same figures.

=======  ==========================================  ==========================================
BTRIM    max step, tt / ss_cold / ss_hot / ff_cold   RMS, tt / ss_cold / ss_hot / ff_cold
=======  ==========================================  ==========================================
000      1.03 / 2.24 / 0.84 / 1.13                   0.56 / 1.50 / 0.59 / 0.66
001      1.38 / 2.24 / 1.26 / 1.40                   0.77 / 1.50 / 0.85 / 0.82
010      1.57 / 2.22 / 1.50 / 1.53                   0.91 / 1.48 / 1.02 / 0.92
011      1.67 / 2.23 / 1.64 / 1.59                   1.00 / 1.45 / 1.12 / 1.01
100      1.74 / 2.24 / 1.71 / 1.76                   1.06 / 1.42 / 1.18 / 1.07
101      1.88 / 2.23 / 1.74 / 1.92                   1.11 / 1.39 / 1.21 / 1.13
110      1.98 / 2.21 / 1.79 / 2.05                   1.15 / 1.37 / 1.23 / 1.18
111      2.07 / 2.19 / 1.87 / 2.14                   1.18 / 1.35 / 1.24 / 1.22
=======  ==========================================  ==========================================

In these model figures at 1.0 GHz the lower codes give the lower step errors at tt, ss_hot
and ff_cold, and ss_cold stays between 2.19 and 2.24 deg at every code. The model sees no
failure of the circuit at any code, and the top run at these points was not made. On the
extracted core code 000 fails at ss_hot and 1.1 GHz (the top run in the datasheet's BTRIM
paragraph), so only code 100 is specified.
