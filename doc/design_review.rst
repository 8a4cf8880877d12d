Design review
=============

The plan was reviewed twice before design work, by readers who had no part in it and who
worked concrete cases through it by hand. The first review gave DR1 to DR8, the second
DR9 to DR12. Each finding that held keeps a test or a run in the project. The figures in
the status column are schematic figures with the wire loads taken from the drawn core's
extraction, from the `signoff run` of `.ci/run` on a clean clone of commit 8f86d3d, over
tt, ss_cold, ss_hot and ff_cold, unless the entry names another run.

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
     - Open. I/Q ratio after limiting 1.000 to 1.012 (met). Third harmonic -24.5 to -30.5 dBc (missed, listed), yet the top bench meets the step, RMS and INL rows at every corner (at most 2.10 deg, 1.53 deg and 2.96 deg).
   * - DR2
     - Units with a gain near 1 neither hold the amplitude along the line nor sustain the
       test ring.
     - blocks testmode_delay
     - Units have a small-signal gain of 1.85 or more at every corner.
     - Rows unit_gain and ring_loop_gain (unit bench), line_amplitude (quad bench),
       ring_amplitude (tmode bench).
     - Met. Unit gain 1.85 to 2.32, ring loop gain 31 to 149, |B|/|A| 0.985 to 0.999, ring amplitude change under 0.05 %.
   * - DR3
     - I and Q cross 90° apart only if B is a delayed copy of A.
     - blocks step_error, rms_error, inl
     - D0 drives BUF as U2 drives U3, and every tap carries the same interpolator-input
       load. The waveform-shape part is DR11.
     - Row quadrature (quad bench, 0.8 to 1.2 GHz).
     - Open with DR11. 87.2 deg at tt and 1.0 GHz at the driver outputs.
   * - DR4
     - Unequal interpolator amplitudes and a slow converter slope turn converter offset
       and delay into step error.
     - blocks step_error_mismatch
     - Weights 24:0, 22:9 and 17:17 out of 34 positions. Unused positions carry their
       tail current, so every interpolator has the same output common mode.
     - Rows interpolator_amplitude, converter_offset, converter_delay and
       step_error_mismatch.
     - Open. Interpolator outputs 164 to 278 mV (missed), converter offset sigma 21.3 mV with the pi24's own offset and delay change up to 4.47 ps (missed). Mismatch row missed, listed.
   * - DR5
     - tmode on the whole top would run for about 55 minutes a corner.
     - risks testmode_delay
     - The tmode bench holds only what the ring sees, with the counter in d_cosim, and
       stops after VALID.
     - .ci/run prints the CPU time of the longest ngspice runs. make tmode-top runs the
       whole macro in test mode once per corner beside the reduced bench
       (doc/tmode_top.rst).
     - Run. The whole macro in test mode took 12 to 23 minutes of wall time a corner on a
       shared machine (at ff_cold, beside a CI run, it once passed the sign-off command's
       30-minute time-out). On commit 8f86d3d its CODE agreed with the reduced bench's
       within one count at every corner (135 against 134 at tt, doc/tmode_top.rst), with
       a delay error of 0.18 to 1.81 %. CI keeps the reduced bench.
   * - DR6
     - A running input clock pulls the ring.
     - risks testmode_delay
     - The test sequence holds the clock static 2 ns after TEST rises.
     - Row testmode_clock_running (tmode bench at ss_hot with the clock left running).
     - Met. CODE 123 with the clock held and with it running at ss_hot, delay error 2.42 % in both.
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
     - Met. The window control now has a single NAND or NOR of flop outputs in each next
       state, and the kit's flops with both outputs supply each polarity. A run of the flow
       bench alone gave flow_setup 0.0105 ns at the slow corner with the 5 % derate, flow_hold
       0.124 ns and no violations. The tightest paths are the NOR stages and the clock gate's
       enable, with 0.01 to 0.03 ns, and the first prescaler stage meets with 0.10 ns.
   * - DR9
     - Two limiters cannot bring the I/Q ratio within 3 % for a 120° line at ss_hot.
     - blocks step_error, rms_error
     - Four limiters per path.
     - Row limiter_ratio at 0.9 and 1.1 GHz, every corner.
     - Fixed. Ratio 1.000 to 1.012 at every corner, 0.9 and 1.1 GHz, with six limiters.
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
     - Open, listed. The separation was 77.4 to 103.8 deg with the low-pass after the limiters only, and 88.2 to 96.6 deg after the first limiter. At the driver outputs (FC7) it is 82.5 to 91.0 deg over the corners at 0.8 to 1.2 GHz. Six poles met 90 +/- 1.3 deg but starved the limiters at ss_hot.
   * - DR12
     - step_error and rms_error are specified on the extracted core but pass on the
       schematic core.
     - blocks a release
     - layout/jwl_core.py draws the core. signoff/jewel_core.toml holds it to zero DRC
       errors, an LVS match and core_step_error on its extracted netlist at every corner,
       and the cells carry the extracted wire loads as their estimates.
     - Core bench (jewel_core.toml); pending item layout.
     - Open, listed. Magic's extraction with its parallel fingers merged
       (tools/merge_fingers.py) gives the same figures as the raw netlist for a sixth of
       the devices, and a full run of the whole macro on it (commit e7ac4cf) cost no more
       CPU than the schematic. The macro then lost outputs at ss_hot (13 of 16 at 1.0 GHz,
       3 at 1.1 GHz) behind an intact core (16 phases, 2.84 deg at the interpolator
       outputs), because the first converter does not follow 113 mV of input. With the
       present converter, six limiters and the pre-drivers, the extracted macro keeps its
       16 outputs at ss_hot and 1.1 GHz but reads 6.23 deg of INL against 6 (``signoff
       sim`` on the extracted core, commit e505323), because the converters turn the
       extracted core's 1.28 % duty error into 3.12 %. The top rows
       therefore still run the schematic core with the extracted wire loads.

Review of the first cut
-----------------------

A second review read the first cut as a designer reads it at a review and gave FC1 to
FC12. Figures here come from `signoff sim` runs at the corner named, on the schematic
with estimated wire loads. "Candidate" names the ac-coupled core described in
doc/design_notes.rst, which was built and measured but not adopted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - FC1
     - The converter's signal passes a slewing 43 uA mirror stage: 425 to 710 ps of delay
       and 16 ps of delay sigma, with a private reference that adds 8 ps.
     - blocks step_error_mismatch, duty_cycle
     - A converter with a duty-cycle loop around an ac-coupled mirror stage was built:
       206 ps at tt, 3.35 ps of delay sigma, 5.3 mV of offset sigma, 19 to 34 ps of delay
       change. Three later candidates with resistor-loaded stages ahead of the CMOS stage
       took 268 to 341 ps and changed by 18.7 to 20.2 ps at tt; none was adopted (see the
       design notes). The macro's converter now drives Z from a 64 uA mirror stage into
       a small first inverter set on Z's level at ss_hot, and keeps its duty error under
       0.6 % down to 25 mV of input, where the first one needed 115 mV.
     - c2c bench over 20 samples; rows converter_delay_typical, converter_delay_corners,
       converter_delay_mismatch, converter_duty, converter_toggles.
     - Open, listed. The converter still takes 373 to 668 ps, its delay sigma is
       16.7 ps, and its delay change grew to 2.04 to 4.47 ps.
   * - FC2
     - Interpolator pairs of 0.3 um by 0.13 um fingers have 6.9 to 11.1 mV of offset.
     - blocks step_error_mismatch
     - Tried in the candidate at 0.6 um by 0.26 um: the larger gates cut the trunks to
       about 114 mV and the cell phase sigma stayed 1.66 to 2.24 deg.
     - Driven interpolator bench on the candidate, 20 samples.
     - Open, not in the macro.
   * - FC3
     - Interpolator tails in triode at ss_cold; the 22:9 cell reads 20.1 to 20.8 deg.
     - blocks step_error at corners
     - Tail margin measured on the candidate from PSP's vdss in the transient: 47 mV at
       ss_cold and -6 mV at ss_hot, code 100.
     - Rows interpolator_angle_22 and interpolator_angle_17 (pi bench).
     - Open, not in the macro; interpolator_angle_22 listed.
   * - FC4
     - The driver units load the last low-pass, so the interpolator output falls to
       154 mV at ss_hot and 1.1 GHz.
     - blocks interpolator_amplitude
     - Two pre-driver units on each path drive the low-pass from the last limiter, so
       that the drivers see more signal. The candidate's drivers behind a coupling cell
       gave 100 to 240 mV.
     - Row interpolator_amplitude, now from the top bench.
     - Open, listed. The interpolator outputs rose from 162 to 210 mV at tt and 1.0 GHz
       (make top on commit 8f86d3d), and carry 164 to 278 mV over the corners at 0.9 and 1.1 GHz.
   * - FC5
     - The c2c bench drives the converter with ideal 300 mV sines.
     - risks every converter row
     - The bench drives a pi24 interpolator from five driver units on each trunk, with
       all eight interpolators and two converters on it.
     - The c2c bench.
     - Fixed.
   * - FC6
     - The biased 17:17 dummies on the line taps sit in triode at ss_cold and burn 3 mA.
     - risks quadrature, power
     - jwl_tap, NMOS gates in inversion over a grounded channel, 76 fingers a side, draws no
       current. A unit on it is within 3.1 ps of a unit on the active load at every corner
       (the biased cells were within 2.3 ps).
     - Rows line_amplitude, quadrature, testmode_delay and power; the top bench's unit
       delays at each corner (design notes).
     - Fixed. Power fell by 3.1 mW. quadrature is still missed, as before.
   * - FC7
     - The quadrature figure is taken after the first limiter.
     - risks step_error
     - The top bench takes the I-Q separation at the driver outputs that the
       interpolators see.
     - Row quadrature.
     - Fixed in the measurement; the row is listed.
   * - FC8
     - The loop bench takes T = H/(1 - H) on a light VBN load, and the start-up bench
       starts neither the mux nor the top.
     - risks bias_stability, startup
     - The loop is broken at the replica tail gate with the whole macro on VBN. A
       start-up bench of the whole macro from a supply ramp, with the clock on the same
       supply, was built.
     - Rows bias_stability and startup.
     - Loop fixed. Start-up open: the whole-macro bench was built but its phases did not
       pass its own settling test at ff_cold (design notes), so the former bench is kept and
       the item is listed.
   * - FC9
     - power_mw includes the load flip-flops' supply current.
     - risks power
     - The flip-flops have their own supply in the top bench.
     - Row power.
     - Fixed.
   * - FC10
     - tools/cputime.py lists every ngspice process on the machine.
     - minor
     - It follows only the processes below .ci/run's shell.
     - .ci/run output; tests/test_cputime.py.
     - Fixed.
   * - FC11
     - Offsets add up along the dc-coupled I and Q paths: the duty error of I' and Q'
       has a sigma of 10.5 and 13 deg.
     - blocks step_error_mismatch
     - Ac coupling of every stage, tried in the candidate: the duty error fell to about
       1.5 deg over 13 samples.
     - The top bench prints the duty error of I' and Q' (row iq_duty_mismatch), the
       phases at the interpolator outputs and the converter skew.
     - Open, not in the macro; step_error_mismatch and iq_duty_mismatch listed.
   * - FC12
     - The input's duty error reaches the I path as an amplified dc offset.
     - breaks function for an input off 50 %
     - Ac coupling of the input and of the paths, tried in the candidate.
     - The top bench takes the input duty as a parameter; rows input_duty_function,
       input_duty_step and input_duty_cycle at 45 and 55 %, every corner, 1 GHz.
     - Open, listed.
