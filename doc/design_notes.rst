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

Biased tap loads burned 3 mA
   The line's input, D0, T1 and T2 carried biased 17:17 cells as loads, two pairs on one
   tap, which drew 3.0 mA and sat in triode at ss_cold (review FC6). They were replaced by
   jwl_tap, NMOS gates in inversion over sources and drains on VSS, which draws no current.
   At equal gate area (34 fingers a side) a unit on such a load took 94.2 ps against
   98.2 ps for a unit on the active quadrature-stage load (top bench, tt, 1.0 GHz), because
   a gate over a grounded channel has no Miller part. The drawn taps also lost the biased
   cells' gate tracks and carried 21 fF of wiring against 33 fF, while a and b carry 43 to
   48 fF, more than the 46 fF that jwl_line had estimated. With the estimates taken again
   from the extraction and 76 fingers a side, a unit on a tap load differs from one on the
   active load by -0.1 ps at tt, -2.7 ps at ss_cold, -3.1 ps at ss_hot and +2.9 ps at
   ff_cold, against -0.5, -1.8, -2.3 and +0.9 ps with the biased cells. The gate capacitance
   stays put while the active load's Miller part falls with its gain at ff_cold. The unit
   delay rose from 99 to 106 ps at tt with the larger a and b estimates, and the power fell
   from 23.94 to 20.87 mW.

Limiter ratio behind the extracted line
   With the wire estimates of a and b taken again from the extraction, the schematic's line
   put about 137 deg between A and B at ss_hot and 1.1 GHz (346 ps from its three unit
   delays in the top bench at ss_hot), and the I/Q ratio after five
   limiters read 1.029 there against 1.03. On the extracted core it read 1.034. A sixth
   limiter on each path brought it to 1.010 on the schematic and 1.012 on the extracted
   core (top bench at ss_hot and 1.1 GHz) for 0.6 mW.

Drivers starved by the low-pass
   The five drivers' gates on the last low-pass node cut its transmission at 1 GHz to
   about 0.42, so the drivers never limited and the interpolator outputs carried 124 to
   218 mV against 250 mV (review FC4). Two pre-driver units on each path now drive the
   low-pass from the last limiter. At tt and 1.0 GHz the interpolator outputs rose from 162
   to 210 mV, for 1.2 mW, and the macro draws 23.5 mW (make top on commit 8f86d3d). Over
   the corners they carry 164 to 278 mV at 0.9 and 1.1 GHz (CI run of 8f86d3d), and only
   ss_cold at 0.9 GHz reaches 250 mV.
   Three pre-driver units, in runs with five limiters, gave 180 to 305 mV over the four
   corners at 0.9 and 1.1 GHz for 0.6 mW more, which would take the macro past the first
   cut's 24.0 mW. The interpolators make most of the third harmonic themselves, the 17:17
   cells the most: driven with clean sines on the trunks, an output of 250 mV already
   carries -24 to -26 dBc at tt and ff_cold (a scratch bench of the interpolators and
   converters alone). More amplitude therefore trades against row harmonic until the
   interpolator cells change.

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

Attempt 1, ac-coupled gain stages and a self-biased inverter
   This candidate for FC1 coupled the interpolator output through 54 fF onto gates biased
   from the output common mode through 7 kohm, which blocks the interpolator's dc offset
   and gives about 50 ps of phase lead. Two resistor-loaded stages followed, then a
   coupling capacitor onto a self-biased inverter, whose feedback ran through an RC filter
   so that its own output did not reach its input at 1 GHz, and the output inverter. The
   c2c bench at tt gave 278 ps, 1.76 % duty error, 18.7 ps of delay change and 291 uA
   against 240 uA for the first converter. The second stage left the inverter only about
   0.36 V peak to peak, and an inverter driven that close to its threshold is slow (its
   output crossed about 150 ps after its input in a deck of the same cell on a 1 kohm
   source), while its output node integrates a current set by the input slope. It was
   dropped.

Attempt 2, PMOS stage into an NMOS mirror
   The inverter of attempt 1 was replaced by a PMOS pair whose gates were coupled from
   the second stage and biased from a diode replica. One drain drove the output node and
   the other drove it through an NMOS mirror. At tt it took 341 ps with 19.0 ps of delay
   change and 336 uA. The output node is still slewed through the mirror, whose diode node
   discharges while its PMOS is off, and with an ideal limited drive the edge that passes
   the mirror came about 120 ps after the other. The structure was dropped.

Attempt 3, complementary stage with coupled PMOS loads
   One resistor-loaded stage behind the same input coupling drove an NMOS pair whose PMOS
   loads had their gates coupled from the same side through 13.5 fF and held at the
   output's average through 180 kohm, so that pull-up and pull-down currents balance at the
   differential crossing and the output sits near the inverter threshold. The c2c bench
   gave 268 ps, 1.48 % duty error, 20.2 ps of delay change and 217 uA at tt, and 468 ps,
   13.6 % and 44.9 ps at ss_cold. Over 20 samples at tt the delay sigma was 4.26 ps, the
   offset sigma 5.44 mV and the duty error 0.39 to 2.72 %. The same run gives the
   interpolator output a dc offset sigma of 16.5 mV, which the coupling removes. The top
   bench at tt and 1.0 GHz gave 16 phases, a maximum step of 1.10 deg, an RMS error of
   0.59 deg, an INL of 0.71 deg, 1.99 % duty error and 23.31 mW, against 0.71 deg,
   0.43 deg, 0.57 deg, 1.49 % and 23.69 mW with the first converter, so it was not adopted.

Why the first converter stays
   Every candidate lost to the first converter on delay change, because the first stage
   that limits sees an input slope that scales with the amplitude. To switch within about
   30 ps and keep its threshold mismatch under 0.5 ps, the first CMOS gate needs about
   0.4 V of swing and 10 mV/ps. A resistor-loaded stage gives that with an RC of about
   25 ps at 0.6 V, about 140 uA on the few femtofarads of an inverter input, and two or
   three such stages are needed to turn the 1.8 mV/ps input into a hard-limited edge. That
   is more than the about 255 uA that the power budget leaves each of the 17 converters.
   The first converter meets its delay change at tt because its mirror stage slews slowly
   behind a limited preamplifier. Note that the two output inverters alone, driven by an
   ideal rail-to-rail edge, showed about 1.6 ps of delay sigma over 16 samples at minimum
   length and 1.5 ps at 0.2 to 0.25 um, so the output stages take most of the 1.5 ps that
   converter_delay_mismatch allows.

Converter stage too slow on a small input
   At ss_hot and 1.1 GHz the converter's duty error passed 2.5 % below about 115 mV of
   input, and it stopped toggling below 50 mV (c2c bench with the input scaled). The preamp
   took about 120 ps and never fully switched the 43 uA mirror stage on a small input, so
   the net current into Z peaked near 12 uA, Z never reached the rails, and the inverter
   behind it, loaded by the output stage, took 100 to 150 ps on that slow edge. Scaling the
   mirror stage alone to 1.5 or 2 times left 3.3 to 3.6 % at 97 mV. The mirror stage now
   runs at about 64 uA, and a small first inverter with its threshold on the level that Z
   swings about at ss_hot drives a second inverter ahead of the output stage. The duty
   error stays under 0.6 % down to about 25 mV at ss_hot, the top bench's duty error at
   ss_cold and 1.1 GHz fell from 3.22 to 0.78 %, and one converter draws 279 uA against
   237 uA at tt. The delay change between 0.7 and 1.0 of full input grew from 0.16 to
   2.84 ps to 2.04 to 4.47 ps, because the old stage's shorter swing on a smaller input had
   cancelled the preamp's later crossing.

Ac-coupled converter input loaded the interpolators
   On the extracted core at ss_hot and 1.1 GHz the new converter still left 10 of 16
   outputs in their slot. The core's own duty error there was 1.84 %, and the converter's
   mirror stage turns the dc part of an uneven input into about three times as much duty
   error as a plain zero-crossing detector. Coupling each converter input through 150 fF
   onto gates held at the reference's first tap through 12 kohm put about 30 fF more on
   every interpolator output. The interpolator outputs fell to 110 mV, 6 of 16 of them
   crossed in their slot, and no output did. The coupling was dropped.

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
   opened at reset release and CODE read 290. The synchronisers now hold TCLK
   inverted, so their reset value reads as a high level and a window opens
   only on a rise after a sampled low.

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
   same supply and the top bench's loads, gave 93 ns at tt, 120 ns at ss_cold and 187 ns
   at ss_hot. It costs 2.5 to 4.5 s of CPU for each simulated nanosecond, so it ran with
   reltol 1e-3, a 20 ps step and a 360 ns stop, 9 to 16 min of CPU at each corner. At
   ff_cold its phases wandered by 0.1 to 0.4 deg between 150 and 360 ns without a trend,
   and its own test of 0.1 deg over the last ten periods rejected the run. The wander was
   numerical: the macro held at full supply from the start wandered by up to 0.39 deg
   with the same settings, and by about 0.012 deg with a 10 ps step. A bench with a
   10 ps step that takes the settled phases from a second run at full supply met the row
   at every corner of the four-unit line (93, 120, 187 and 49 ns at tt, ss_cold, ss_hot
   and ff_cold), but took 9.4 to 11 min of CPU at each corner. It is kept in the history
   and not in CI, whose time the extracted core now takes, and the former bench of the
   bias, one unit and one converter still judges the start-up row.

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

Flow bench failed under make -j2
   The clean-clone CI run of commit 1e7c9c1 gave no flow figures: the stock flow stopped
   at once with "No rule to make target 2_1_floorplan.sdc". Run alone, flow/run.sh
   passed. .ci/run starts the sign-off through `make -j2 test`, and the outer make's
   MAKEFLAGS (the parallel flag and its jobserver) reached the flow's own make, which
   then started steps out of order. Setting MAKEFLAGS=" -j2" MAKELEVEL=1 by hand gave the
   same failure. flow/run.sh now unsets MAKEFLAGS, MFLAGS and MAKELEVEL before it calls
   the flow, and passed with the same settings (setup 0.0105 ns, hold 0.1236 ns, no
   violations).

Drawn core
----------

Drawn line taps carried five times their estimate
   The first cut's core was drawn by layout/jwl_core.py with D0, BUF, U1 to U4 and D1 in
   one row and each tap's load cell under its unit. It had zero DRC errors and an LVS
   match, but on its extracted netlist the line put 153 deg between A and B at tt and
   159 deg at ss_hot (core bench, 1.0 GHz), against 83 deg on the schematic without wire
   estimates. Each tap carried about 33 fF of wiring against the 4 fF estimated, and
   10 fF of it lay between the tap's two halves, which loads the unit twice. The
   interpolator-input wiring of the load cells is most of it: 12 to 14 fF for each input
   of a jwl_pi17, about as much as the gates. At ss_hot only 8 outputs were in their slot
   and the core step error was 12.5 deg. Drawing the interpolator cells in two rows
   halved their width but left the taps at 33 fF. The line now has three units from A
   to B, and the cells carry the extracted tap, trunk and output loads as their
   estimates. On that layout (core bench at 1.0 GHz, before the two entries below) the
   extracted line gave 110 deg at tt, 116.5 deg at ss_hot and 104 deg at ff_cold, and
   the core step error 2.26, 3.01 and 2.18 deg.

Line amplitude fell along the drawn line
   With the extracted loads the units no longer limit fully at 1.1 GHz, and the
   amplitude still fell along the line from the mux output, which the rail-to-rail clock
   drives harder. Against A it was 1.35 at the mux output, 1.09 at D0, 0.967 at T1,
   0.954 at T2 and 0.944 at B, at ss_hot and 1.1 GHz (top bench, schematic with the
   extracted loads), under the 0.95 of line_amplitude. An unloaded unit ahead of D0
   changed nothing (0.942), a unit with a tap load gave 0.975, and the
   interpolator-input load on the line input itself gave 0.992 for 0.75 mA more. The
   load on the input was kept. The I-Q separation at that point moved from 90.2 to
   87.7 deg and the maximum step from 1.64 to 2.55 deg.

Limiter ratio at ss_hot and 1.1 GHz
   With three drawn units the line reaches 125 deg at ss_hot and 1.1 GHz, and the four
   limiters left an I/Q ratio of 1.064 against the 1.03 of limiter_ratio (clean-clone CI
   run of commit 3dde110). A fifth limiter on each path brought it to 1.020 (top bench,
   schematic with the extracted loads) for 0.6 mW more. The fifth dc-coupled stage also
   amplifies the paths' offsets further (FC11): in the CI run of 2796856 the I'/Q' duty
   sigma under mismatch rose from 11.4 to 37.3 deg and 13 of the 20 mismatch samples
   gave no settled output. The mismatch row was missed either way, and the fix that
   reaches its cause is the ac coupling of the paths, which is still open.

Layout took a wire estimate for a stage
   With the pre-drivers' coupling estimate written as I8P to I8N, make layout stopped: the
   layout script follows each path by the nets that a stage's first two ports take, and
   the cparasitic element on the pre-drivers' outputs matched like a stage, with no cell to
   draw. The script now follows drawn cells only.

Extracted core bench ran out of time in CI
   CI of commit d931769 failed: the three core runs at ss_cold passed the 30-minute
   limit of a run (jewel_core, core_step_error), and the clean-clone run before it had
   taken 797 to 819 s of CPU on each. Two causes. Magic writes every gate finger as a
   device, 2004 kit MOS devices for the core where the schematic has about 150, and the
   bench carried 17 flip-flops (544 devices) behind the converters; and .ci/run runs
   both configurations at once, so each run shares its core with another. The core is
   now simulated from Magic's netlist with fingers that share all four nets and every
   size merged into one device with m (tools/merge_fingers.py, 350 devices; make
   extracted), which both configurations name as their own extraction; LVS still
   matches it to the schematic. The core bench loads each converter with the
   flip-flop's clock-pin capacitance in place of the cell. The merged netlist gave the
   same figures to the last printed digit (tt, 1.0 GHz: 2.5473 deg; ss_cold, 0.9 GHz:
   2.4167 deg), and a run took 128 s of CPU at tt and 115 s at ss_cold, against 363 and
   786 s before.

Top bench step of 6 ps misread the slowest corner
   The clean-clone CI run of commit 1e7c9c1 missed duty_cycle, a row met before: 4.14 %
   at ss_hot and 1.1 GHz, with 3.23 deg of maximum step and 5.51 deg of INL there, where
   the CI run of 2796856 had at most 3.21 %, 2.21 deg and 2.38 deg over the corners. The
   circuit had not changed; the top bench's largest step had gone from 3 to 6 ps, after a
   comparison at tt and 1.0 GHz alone, where the two differ by 0.005 deg. At ss_hot and
   1.1 GHz the interpolators give the converters their smallest inputs (124 mV) and the
   slowest edges, and a 6 ps step misplaces those crossings. Runs of that point alone
   with `signoff sim` gave 2.21 deg and 2.19 % at both 3 and 4 ps. The top and core
   benches now take 4 ps, which cost 147 s of CPU at tt against 123 s at 6 ps, both run
   beside other runs. A step size is now checked at the corner with the slowest edges,
   not only at typical: the c2c bench keeps 6 ps, because at ss_hot its delay change read
   2.84 ps at 6 and 4 ps and 2.86 ps at 2 ps.

CI wall time passed 30 minutes
   The clean-clone CI run of commit 7e2fe92 took 1813 s, where that of ec5ae35, with the
   same benches, took 1461 s; its ngspice runs took up to 17 % more CPU each on the
   machine that day, and the 4 ps step had already taken its share of the margin. Its
   last 3.4 minutes were one run alone: testmode_clock_running, the longest of the tmode
   bench (200 s), was the last row of signoff/jewel.toml, and the runs' folder times show
   the sign-off starting runs in the order of the rows. The row now comes first among the review rows, and the
   clean-clone run of 75796ac took 1476 s.

Converters lost outputs behind the extracted core
   With the merged extraction the whole macro could run on the drawn core, and a full
   `signoff run` of signoff/jewel.toml did so at every corner (commit e7ac4cf). The core
   held: at ss_hot and 1.1 GHz its interpolator outputs gave 16 phases and a 2.84 deg
   maximum step. The outputs did not. Only 3 of 16 were in their slot at ss_hot and
   1.1 GHz and 13 at 1.0 GHz, with a converter skew of 45.7 and 5.5 deg, because the
   interpolator outputs carried 113 and 133 mV against 124 mV and more on the schematic
   with the wire estimates, and the first converter, 555 ps at tt, no longer keeps up
   with so small an input there. limiter_ratio read 1.036 at the same point. The top
   rows therefore still run the schematic core, and the drawn core is judged by the core
   bench. The fix is the converter that FC1 asks for, or more trunk swing (FC4). With the
   merged netlist an extracted top run costs about as much CPU as a schematic one (123
   and 121 s at tt and 1.0 GHz with a 6 ps step), so CPU time no longer keeps the top
   rows off the drawn core. Because a 6 ps step had misread ss_hot and 1.1 GHz on the
   schematic (above), the extracted macro was run again at 4 ps on commit f729a65 with
   the core's layout key put back in a scratch copy, through `signoff sim`: at ss_hot 13
   of 16 outputs were in their slot at 1.0 GHz and 4 at 1.1 GHz, so the loss is the
   circuit's and not the step's. At tt it gave 16 phases, 1.81 deg of maximum step,
   0.98 deg RMS and 1.78 % duty error, for 165 s of CPU against 147 s for the schematic
   core at the same step, both beside other runs.

Mismatch run at ss_cold
   For the record, `signoff sim signoff/jewel.toml top --corner ss_cold --samples 20` (commit
   513c112, schematic core with the wire estimates, 1.0 GHz) gave a settled output set in
   1 of the 20 samples, with 3 outputs in their slot and a 55.96 deg maximum step; the other
   samples kept 0 to 4 outputs in their slot, and two gave no I' crossing at all. The
   nominal run at the same point gave 16 outputs and a 1.68 deg maximum step. The paths'
   offsets add up through the five dc-coupled limiters (FC11) at ss_cold as at tt.

Tap load out of latch-up reach
   The line input's tap load, which has no unit above it, had its eight rows of fingers
   over one substrate tie at its foot. Part of its top row lay farther than 20 µm from
   every tie, against LU.b (7.6 µm of the row's 10 µm, as ``make latchup`` finds on the
   layout with the upper tie taken out). The kit's deck passed it, because it flags only
   N+ shapes that no sized tie touches, and one end of that row was in reach. The tap
   cell now has a second tie above its rows, as the amplifier cells have, and
   ``make latchup`` measures each part of every N+ diffusion.

Separated signal halves came out unbalanced
   Every cell's tracks and buses were ordered with the true halves on one side of the
   supplies and the complements on the other, to cut the coupling between the halves of
   a tap from 11.6 fF. It fell to 3.6 fF, but the halves then differed by 7 fF on every
   tap and by 36 fF on the Q' trunk (124 against 160 fF), and the extracted core at tt
   gave a 12.3 % duty error with 4 outputs in their slot. The order with the halves side
   by side, which keeps them within 1 to 7 fF of each other, was restored.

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

Window control missed 0.65 ns at the slow corner
   The first flow run gave flow_setup -0.162 ns: every next-state path of the
   window-control state machine missed the 0.65 ns RCLK period by 0.08 to
   0.16 ns at the slow corner with the 5 % derate. A flop's clock-to-Q and
   setup take about 0.52 ns there, which leaves room for one gate, and the
   encoded state machine had two to four levels of logic. The review's DR8
   had looked only at the prescaler's first stage. The window control is now
   one flop per signal, each next state a single NAND or NOR of flop outputs,
   with the kit's flops that give both outputs and a synchroniser for each end
   of the window; VALID comes four RCLK periods later than before, so the
   tmode benches run to 240 ns.
