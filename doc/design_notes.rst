Design notes
============

Each entry is a failure met while the first cut was brought up, with its
cause and the fix that was kept. Figures are from the schematic at tt, 1.2 V,
27 C and 1.0 GHz unless a corner is named.

Delay line and quadrature stage
-------------------------------

Interpolator input pairs loaded the line
   With the interpolator pairs at l = 0.5 um, every tap carried about 100 fF.
   The unit delay was 98 ps, the line phase 141 deg, |B|/|A| 0.92 and the
   I-Q crossing separation 76.5 deg (quad bench). The fix was l = 0.13 um
   pairs in all three interpolator cells. The line phase became 94.9 deg,
   |B|/|A| 0.989 and the separation 88.3 deg.

A was not a delayed copy of B
   The separation stayed 1.7 deg short of 90 deg because BUF was driven by
   the mux, whose output carries four pairs' drains, while U4 is driven by a
   unit. D0 was moved in series ahead of BUF, and the line input got the
   same interpolator-input load as the taps. The separation became
   89.9 deg. The test ring is now eight stages long.

Crossings of I and Q away from a 90 deg line
   The first whole sign-off run gave I-Q separations of 77.4 to 103.8 deg over the
   corners and 0.8 to 1.2 GHz, about 0.55 deg of error for each degree of line phase
   away from 93 deg. The limited, RC-shaped line waveforms are not symmetric about
   their peaks, so their harmonics move the crossings unless the line is at 90 deg.
   The same three-pole low-pass was placed on I and Q ahead of the limiters, and the
   separation after the first limiter became 88.2 to 96.4 deg at tt, ss_hot and
   ff_cold (88.7 to 92.9 deg from 0.9 to 1.1 GHz).

Six poles ahead of the limiters
   Two low-pass sections ahead of the limiters held the separation within 90 +/- 1.3 deg
   at tt and ff_cold from 0.8 to 1.2 GHz. At ss_hot and 1.1 GHz they left the limiters
   too little signal: the I/Q ratio after limiting was 1.117, the smallest interpolator
   output 126 mV, and the top bench lost every output. One section was kept.

I/Q ratio at ss_hot
   With two limiters the ratio after limiting was 1.049 at ss_hot and 1.1 GHz, where
   the line phase is 108 deg. Three limiters gave 1.036 and four gave 1.010.

Settling at ss_hot
   With the new converter the top bench at ss_hot and 1.1 GHz rejected its run, because
   the phases still moved by 0.2 to 1 deg a period after 8 ns. The phase of OUT0 settles
   with a time constant of about 1 ns from the operating point, and 12 ns of settling
   leaves under 0.03 deg a period. The bench now settles for 12 ns.

Top bench run time
   The first top run took 412 s of CPU with a 1 ps step limit and 12 ns of
   settling. A 3 ps limit and 8 ns of settling gave the same figures within
   0.01 deg in 124 s.

Interpolators and converters
----------------------------

Interpolator output common mode
   At tt the steps repeated +2.6, -0.4, -1.3 and -0.5 deg every 90 deg. Only the
   active positions carried current, so the output common mode was VDD - 0.24 V in
   pi24, VDD - 0.31 V in pi22 and VDD - 0.33 V in pi17, and the converter delay
   follows the common mode. The unused positions now carry their tail current, split
   evenly between the outputs. The maximum step fell from 2.59 to 2.04 deg and the
   RMS error from 1.45 to 1.19 deg.

Converter failed at ss_cold
   The first converter, an NMOS pair on a PMOS mirror with a tail biased from the mirror
   node, gave only 4 outputs in their slot at ss_cold in the first whole sign-off run,
   and its 0.7-amplitude copy in the c2c bench did not toggle. Its input offset sigma was
   12.5 mV over 20 samples, and its delay moved by 20 ps between 0.7 and 1.0 of the input
   amplitude. The first stage sagged into triode at 1.08 V and -40 C. It was replaced by
   a resistor-loaded preamplifier that lowers the common mode for a symmetric
   current-mirror stage, biased from a resistor and diode reference. It works at every
   corner, with a delay change of 0.06 to 3.9 ps and a delay of 425 to 710 ps. Its
   offset sigma is 5.7 mV (see the next entry).

Converter offset read at half its size
   The c2c bench swept each input by the source voltage in opposite directions, so the
   differential input was twice the swept value, and it printed half of the offset.
   The first converter's 6.2 mV and the new one's 2.84 mV were therefore 12.5 mV and
   5.7 mV. The bench now prints the differential offset.

Five-transistor stage ahead of an inverter
   A mirror stage driving an inverter gave 11 to 15 % duty error, because its output
   balances at the diode voltage rather than at the inverter threshold. The symmetric
   current-mirror stage balances on equal currents instead.

Feedback-biased inverter
   An inverter biased by a 4 kohm feedback resistor never toggled, because its gm of
   about 0.15 mS was below 1/Rf. Larger resistors and devices toggled but were too weak
   at ss_cold (4.2 to 4.9 % duty error, 520 to 630 ps). The structure was dropped.

Converter inverter ratio
   A p/n width ratio of 2 in the first inverter gave 5.5 % duty error at ss_cold and
   1.1 GHz, and 3 gave 4.1 % at ss_hot. A ratio of 2.45 balances the two.

Complementary self-biased converter was slow
   A Bazes stage behind a diode-loaded preamplifier took 400 to 450 ps, because at a
   0.5 V input common mode on 1.2 V all four input devices sat near threshold. It was
   replaced with an NMOS pair on a PMOS mirror.

Cascoded converter stage
   A cascoded mirror stage with 8 um by 0.5 um inputs reached about 2 mV of offset
   sigma, but gave 11 % duty error and 360 ps of delay, because the cascode source nodes
   recovered slowly. The cascodes were dropped.

Pseudo-differential converter latched
   Inverters on each input with a cross-coupled pair latched, so the 0.7-amplitude copy
   in the c2c bench never toggled. The inverter threshold does not track the input
   common mode. The structure was abandoned.

Unbalanced interpolator bench
   The first pi bench loaded A with 80 positions and B with 43, so B lagged A by less
   than 90 deg and pi22 and pi17 read 0.8 and 2 deg low. Mirrored pi24 and pi22 cells
   now give A and B 89 positions each.

Replica bias and mux
--------------------

Trim switches in series with the reference
   PMOS switches that shorted segments of the reference string measured
   100 to 530 ohm against a 337 ohm trim step. The string is now tapped, and
   a tree of switches that carries no current picks the tap.

OTA input range at ff_cold
   VBN (0.535 V) sat below the input-pair sources of the first five-transistor
   OTA (0.52 V), so the tails ran at 305 uA. A symmetrical OTA with a
   resistor tail replaced it. Its tail never reaches zero current, so the loop
   needs no start-up device.

OTA mirror headroom
   PMOS mirrors of w = 4 um, l = 2 um dropped 0.69 V and pushed the input
   pair into triode (31 dB of loop gain). They were widened to w = 8 um,
   l = 1 um.

Leak through the off mux input
   The deselected pair, with its source floating, sat at threshold, and the
   rail-to-rail clock leaked 0.14 V into the output. Cross-coupled copies of
   each pair with floating sources cancel it to under 1.5 mV.

Counter window opened at reset
   The synchroniser's reset value looked like a TCLK low, so the window
   opened at reset release and CODE read 290. The window control now waits
   two RCLK cycles before it trusts the synchroniser.

Start-up bench run time
   With a 2 ps step and 1100 ns the start-up deck ran for over 5 minutes at
   each corner. A 20 ps step and 600 ns, with a guard on VBN drift, cut it to
   about 2.6 minutes.

Benches and tools
-----------------

Loop gain taken from the closed loop
   The loop bench took T = H/(1 - H) from the transfer between the selected reference
   tap and the replica drain. That holds only if the OTA answers to the difference of
   those two nodes alone, and it has a resistor tail and one more mirror pole on the REF
   side. The bench also loaded VBN with one capacitor for 40 tails, where the macro has
   about 68 unit-tail equivalents. The replica tail gate now has its own port, VBNR,
   which jwl_top ties to VBN. The bench breaks the loop there with a 1 MH inductor and
   injects through 1 F, which is exact because only a gate loads that node. A copy of the
   replica half-unit restores the gate's load on VBN, and the mux and the core hang on
   VBN as in jwl_top. The converters are in the bench as the interpolators' load; they
   bias themselves and take nothing from VBN.

Whole-macro start-up bench
   A start-up bench of jwl_top from a 20 ns supply ramp, with the clock source on the
   same supply and the top bench's loads, ran with reltol 1e-3, a 20 ps step limit and a
   360 ns stop. At ff_cold its phases wandered by 0.1 to 0.4 deg between 150 and 360 ns
   without a trend, and its own test of 0.1 deg over the last ten periods rejected the
   run. The same macro held at full supply from the start, with the same settings,
   wandered in the same way (0.39 deg peak and 0.23 deg RMS on OUT7 over 30 periods), so
   the wander is numerical. VBN changed by 0.04 % in that run, and the floating sources of
   the mux's deselected ring pair drift by 0.2 to 0.4 mV/ns without moving a phase. With
   the finer step below, the ff_cold start-up run kept every phase within 0.01 deg of the
   held run from 100 to 300 ns.

   With a 10 ps limit at the same reltol, the held phases scatter by 0.012 deg and lie
   within 0.07 deg of the run at reltol 1e-4 and 3 ps. Limits of 12.5 and 15 ps are as
   quiet but sit 0.16 and 0.26 deg off, and reltol 1e-4 with a 20 ps limit still
   scatters by 0.12 deg at twice the CPU time. The CPU time follows the number of steps,
   so reltol 2e-3 and the KLU solver save nothing.

   The bench now runs the start-up for 240 ns with the 10 ps limit and then the held
   macro for 25 ns. measure/startup.py takes the later of two times after the ramp: VBN
   within 1 % of its operating point at full supply, and every phase against OUT0 within
   0.5 deg of the held run's mean over its last ten periods. The operating point is used
   because the clock's start pulls the held VBN down by up to 0.35 % for longer than the
   held run. A run is rejected when the held phases scatter by more than a quarter of the
   tolerance or still move, when the start-up run ends more than 0.1 deg from the held
   phases, or when it settles less than 20 periods before its end.

   ``signoff sim signoff/jewel.toml startup`` at each corner on commit a9db4ca gave:

   ========  ==========  ========  ============  ============  ===========
   corner    time (ns)   VBN (ns)  phases (ns)   noise (deg)   CPU (s)
   ========  ==========  ========  ============  ============  ===========
   tt        93.02       93.02     82.60         0.0073        563
   ss_cold   120.02      120.02    105.80        0.0111        659
   ss_hot    187.02      187.02    131.84        0.0037        569
   ff_cold   49.02       49.02     48.42         0.0078        660
   ========  ==========  ========  ============  ============  ===========

   VBN sets the figure at every corner. At ss_hot the OTA slews it for about 100 ns after
   the ramp, and the 240 ns stop leaves 33 periods after it settles.

Run-time list counted other runs
   tools/cputime.py listed every ngspice process on the machine, so a simulation started
   beside CI showed among CI's longest runs. It now follows only the processes below the
   one given by --parent, which .ci/run sets to its own shell, and it fails on a /proc
   line that it cannot read.

Main job ran the mismatch samples
   `make top` ran signoff sim with each row's own sample count, so it ran the 20
   mismatch samples of step_error_mismatch as well, and it exited 1 whenever a row was
   missed. It now runs the typical corner once (--samples 0 and the nominal input duty),
   and tools/top_result.py fails it only when the run did not work: no analysis or an
   error in the log, or no phases_ok from measure/phase.py.

Converter bench on ideal sines
   The c2c bench drove the converter with ideal 300 mV sines, which saturated the first
   converter's preamplifier at ss_cold, so its delay change read 0.06 ps where samples
   stopped toggling. The bench now drives the converter from a pi24 interpolator whose
   trunks come from five driver units each, with all eight interpolators on the trunks
   and two converters on the output.

Ac-coupled candidate core
-------------------------

The entries below are three recorded attempts at the 3-sigma step error under mismatch
(review FC11 and FC12), and what followed from them, on a candidate of the core that was
brought to DRC and LVS but not adopted. Its I and Q paths were ac coupled: the input clock
onto an on-chip common mode, a coupling cell with resistors to a divided common mode ahead
of every limiter and of the drivers, and the trunks coupled onto 0.95 VDD. Its
interpolator pairs were 0.6 um by 0.26 um with 1 um tails, and the line's tap loads carried
no tail current. Figures are from `signoff sim signoff/jewel.toml top` on the candidate's
schematic at the corner named, 1.0 GHz unless stated. The macro keeps the first cut,
because the candidate missed rows that the first cut meets (last entry).

Attempt 1, limiting drivers into a two-section low-pass
   Over 13 mismatch samples at tt the duty error of I' and Q' fell from a sigma of 10.5
   to 13 deg to about 1.5 deg, so the coupling stops offsets from adding up. The trunks
   carried only 78 mV and the interpolator outputs 107 mV, because one limiter unit could
   not drive the five driver units through a 300 fF coupling capacitor, and the sections
   lost the rest. The typical run had 11 outputs in their slot, the samples 1 to 7.

Attempt 2, one section on the trunks
   With a two-unit last limiter and 1 pF into the drivers, the trunks carried 191 mV and
   the interpolator outputs 243 mV, with all 16 outputs in their slot, a maximum step of
   3.77 deg and an RMS error of 2.15 deg against 2 deg. At the interpolator outputs the
   maximum step was 8.0 deg, with a third harmonic of -19.8 dBc. A weighted interpolator
   at angle theta turns a harmonic h into a crossing shift of about h sin(4 theta +
   alpha), so too little filtering after hard limiting moves neighbouring outputs by
   several degrees.

Attempt 3, the low-pass ahead of the drivers
   With the three-section low-pass ahead of the drivers, as in the first cut, and the
   trunks coupled straight from them, the trunks carried 115 mV with -26.2 dBc at the
   interpolator outputs and the duty error of I' and Q' was 0.07 deg. The phases still
   moved 0.2 to 0.37 deg a period after 12 ns and OUT8 rang with a period near 16 ns:
   six high-pass corners of 30 to 80 MHz in cascade settle far more slowly than one time
   constant. With the clock starting from mid-supply and 20 ns of settling the run gave a
   maximum step of 1.26 deg and an RMS error of 0.69 deg at tt.

I/Q ratio behind coupled limiters
   The I/Q ratio after four coupled limiters was 1.066 at ff_cold and 0.9 GHz, where the
   dc-coupled chain of the first cut gives 1.009 at worst. A chain deck at ff_cold showed
   that each coupling cell with 6.5 kohm to the bias loses about a fifth of the signal,
   so the stages never switch fully. 600 fF coupling capacitors made it worse (1.105),
   because they load the stage before, and six half-current limiters gave 1.046. Five
   unit limiters with 10 kohm gave 1.015. With 20 kohm the ratio fell to 1.005 but the
   I-Q separation grew from 94.7 to 96.1 deg and the RMS error reached 2.02 deg, because
   limiting set by bandwidth delays the larger of I and Q less than the smaller. Two
   low-pass sections ahead of the limiters brought the separation near 90 deg at 0.9 GHz
   but starved the limiters at ss_hot and 1.1 GHz (83.8 deg, 15 deg of duty error).

Common mode of the coupling cells settled slowly
   The divider that set the coupling cells' common mode drove its 1 pF decoupling and the
   coupling capacitors from about 13 kohm, a time constant near 150 ns, and at ss_hot the
   node was still 80 mV from its final value 390 ns after a supply ramp. The phases
   against OUT0 do not see it, but every run from a clock start settles through it. A
   next candidate needs a stiff common-mode source.

Interpolator phase spread
   A driven interpolator bench on the candidate's trunks gave each cell's phase behind
   the weighted sum of its own inputs a spread of 1.66 to 2.24 deg over 20 mismatch
   samples at tt, against 0.5 deg for pairs, loads and tails. The trunks carried 114 mV,
   0.72 mV/ps at the crossing, where the plan asked for 0.35 V, because the larger pairs
   load the drivers. The least tail VDS - VDSAT (PSP vdss from the transient) was 47 mV
   at ss_cold and -6 mV at ss_hot with code 100, and -1 and -57 mV with code 111.

Converter with a duty-cycle loop
   An ac-coupled mirror-stage converter whose output and complement are averaged and fed
   back to the opposite gates cancels every dc offset inside the loop, the interpolator's
   16.5 mV sigma included. With a 300 mV input it took 206 ps at tt and 300 ps at ss_hot,
   with a delay sigma of 3.35 ps and an offset sigma of 5.3 mV over 20 samples, and its
   delay changed by 19 to 34 ps between 0.7 and 1.0 of the input, because its output node
   integrates a current that grows with the input slope. In the candidate core the loop
   needed about 40 ns to settle at ss_hot, and at ff_cold and 0.9 GHz the RMS error
   reached 2.73 deg. Self-biased inverters were tried first and did not toggle at
   ss_cold, where a 1 um by 2 um inverter draws 1.8 uA at its trip point.

Extracted candidate core
   The candidate core was drawn from the kit's PCells with zero DRC errors and an LVS
   match, but on its extracted netlist the interpolator outputs carried 5 to 9 mV. The
   wiring added 100 fF to the first low-pass output (its own capacitors are 54 fF), 48 fF
   to each limiter output (3 fF estimated), 130 fF to each line tap and 370 to 430 fF to
   the trunks, unequal on P and N. The floor plan ran the paths across the whole block.
   A second floor plan, with each path as a column of stages joined by short jogs under
   the line, brought the limiter and low-pass nodes to 11 to 16 fF, the driver outputs
   to 51 to 54 fF and the trunks to 154 to 171 fF, still 6 to 11 % apart on P and N.
   The line taps kept 51 to 56 fF, because the quadrature cells set a 48 um unit pitch,
   and the extracted line then put about 156 deg between A and B at 1 GHz. The
   quadrature stage gave I 133 mV against 625 mV on Q, the limiters never limited I,
   and no phase settled (core bench at tt, 797 s of CPU). Both floor plans had zero DRC
   errors and an LVS match.

Why the candidate was not adopted
   On the schematic with five limiters and 10 kohm coupling resistors it met the limiter
   ratio everywhere, but with the first cut's converter it did not settle at ss_hot and
   ss_cold at 1.1 GHz, and with the duty-cycle converter the RMS error at ff_cold and
   0.9 GHz was 2.73 deg and ss_cold and ss_hot did not settle within 20 ns. The first cut
   meets every corner row with room, so it stays the macro until a candidate does.
