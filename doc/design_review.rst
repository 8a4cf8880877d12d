Design review
=============

The plan was reviewed twice before design work, by readers who had no part in it and who
worked concrete cases through it by hand. The first review gave DR1 to DR8, the second
DR9 to DR12. Each finding that held keeps a test or a run in the project. The figures in
the status column are schematic figures with estimated wire loads, from the `signoff run`
of `.ci/run` on a clean clone of the commit that added this table (2026-12-22), over tt,
ss_cold, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR1
     - A limiter that squares I and Q leaves a third harmonic of −15 to −20 dBc at the
       interpolator outputs, and a weighted interpolator turns it into up to 10° of step.
     - blocks step_error, rms_error, inl
     - Limiting and filtering are separated: four limiting units, then a three-pole
       low-pass, then a linear driver of five units. measure/phase.py gives 2.47° of
       maximum step for −30 dBc at 45° with the 24:0 to 0:24 weights.
     - Rows limiter_ratio and harmonic (limiter bench); test_third_harmonic.
     - Open. I/Q ratio after limiting 1.000 to 1.009 (met). Third harmonic -22.9 to -26.7 dBc (missed, listed), yet the top bench meets the step, RMS and INL rows at every corner.
   * - DR2
     - Units with a gain near 1 neither hold the amplitude along the line nor sustain the
       test ring.
     - blocks testmode_delay
     - Units have a small-signal gain of 1.85 or more at every corner.
     - Rows unit_gain and ring_loop_gain (unit bench), line_amplitude (quad bench),
       ring_amplitude (tmode bench).
     - Met. Unit gain 1.85 to 2.33, ring loop gain 59 to 355, |B|/|A| 0.978 to 0.990, ring amplitude change under 0.16 %.
   * - DR3
     - I and Q cross 90° apart only if B is a delayed copy of A.
     - blocks step_error, rms_error, inl
     - D0 drives BUF as U3 drives U4, and every tap carries the same interpolator-input
       load. The waveform-shape part is DR11.
     - Row quadrature (quad bench, 0.8 to 1.2 GHz).
     - Open with DR11. 89.65 deg at tt and 1.0 GHz.
   * - DR4
     - Unequal interpolator amplitudes and a slow converter slope turn converter offset
       and delay into step error.
     - blocks step_error_mismatch
     - Weights 24:0, 22:9 and 17:17 out of 34 positions. Unused positions carry their
       tail current, so every interpolator has the same output common mode.
     - Rows interpolator_amplitude, converter_offset, converter_delay and
       step_error_mismatch.
     - Open. Interpolator outputs 154 to 258 mV (missed at 1.1 GHz), converter offset sigma 5.7 mV and delay change up to 2.7 ps at 1.0 GHz (missed). Mismatch row missed, listed.
   * - DR5
     - tmode on the whole top would run for about 55 minutes a corner.
     - risks testmode_delay
     - The tmode bench holds only what the ring sees, with the counter in d_cosim, and
       stops after VALID.
     - .ci/run prints the CPU time of the longest ngspice runs. The make target that runs
       tmode on the whole top is not built yet.
     - Run. Longest run 341 s (tmode, ff_cold), top runs up to 336 s (ss_cold), against budgets of 3 minutes for top and 10 for tmode. The same runs took about 25 % less CPU time in an earlier run on the same machine.
   * - DR6
     - A running input clock pulls the ring.
     - risks testmode_delay
     - The test sequence holds the clock static 2 ns after TEST rises.
     - Row testmode_clock_running (tmode bench at ss_hot with the clock left running).
     - Met. CODE 184 with the clock held and with it running at ss_hot, delay error 0.02 %.
   * - DR7
     - The budget mapped quadrature error and amplitude ratio to step error wrongly.
     - risks rms_error
     - Exact mappings δ·sin²θ and (ε/2)·sin 2θ.
     - tests/test_phase.py, cases with δ = 4° and a 1.05 ratio.
     - Run. The phase figures match the phasor calculation within 1e-4 deg. With the 22:9 weight, delta = 4 deg gives 1.71 deg of step and a 1.05 ratio 1.21 deg and 1.61 deg of INL, above the quoted 1.46, 1.0 and 1.4 to 1.6 deg, which assume exact weights; those three cases are kept as expected failures. With exact weights they give 1.45, 1.01 and 1.59 deg.
   * - DR8
     - An enable in the prescaler's first toggle loop misses the 0.65 ns period.
     - minor
     - The first prescaler stage is a bare toggle, and RCLK is gated by the kit's
       clock-gate cell.
     - Row flow_setup.
     - Not built yet: the flow is on the pending list.
   * - DR9
     - Two limiters cannot bring the I/Q ratio within 3 % for a 120° line at ss_hot.
     - blocks step_error, rms_error
     - Four limiters per path.
     - Row limiter_ratio at 0.9 and 1.1 GHz, every corner.
     - Fixed. Ratio 1.000 to 1.009 at every corner, 0.9 and 1.1 GHz.
   * - DR10
     - With Q = A − B, Q leads I and the outputs come in reverse order, which a bench
       that counts a lead as positive would accept.
     - blocks function
     - Q = B − A. measure/phase.py measures each phase as a delay behind OUT[0].
     - test_reversed_order_fails and test_lead_is_negative.
     - Fixed.
   * - DR11
     - A and B carry harmonics whose phase moves the I and Q crossings away from T/4
       when the line is not at 90°.
     - blocks step_error, rms_error, inl
     - The same three-pole low-pass on I and Q ahead of the limiters.
     - Row quadrature, now measured after the first limiter.
     - Open, listed. The separation was 77.4 to 103.8 deg with the low-pass after the limiters only, and is now 88.2 to 96.6 deg over the corners at 0.8 to 1.2 GHz. Six poles met 90 +/- 1.3 deg but starved the limiters at ss_hot.
   * - DR12
     - step_error and rms_error are specified on the extracted core but pass on the
       schematic core.
     - blocks a release
     - The top runs for these rows will instantiate the extracted core once it is drawn.
     - Pending item layout.
     - Not built yet: listed.
