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

Converter mirror stage slewed
   The resistor-loaded preamplifier fed a symmetric current-mirror stage of 43 uA,
   whose output node slewed: 425 to 710 ps of delay and 16 ps of delay sigma at tt.
   Its private resistor and diode reference added 8 ps of sigma, and its ideal 300 mV
   bench drive saturated the preamplifier at ss_cold, so the delay change read 0.06 ps
   where samples stopped toggling. The bench now drives the converter from a pi24
   interpolator fed by real driver units, and the cell was redesigned (next entries).

Resistor-loaded converter stages were slow
   Two PMOS pairs on 5 kohm loads, AC coupled and self-biased through an RC filter from
   the second stage, took 600 ps at tt with 410 uA: the loads and the PMOS gates gave a
   pole near 1 GHz. NMOS pairs on 3 kohm loads ahead of self-biased inverters took 390 to
   450 ps. The self-biased inverter is a high-gain stage whose output pole lies below
   1 GHz, so it alone delayed a 0.35 V sine by 160 to 220 ps.

Self-biased inverters at ss_cold
   AC-coupled inverters biased at their own trip point by a feedback resistor never
   toggled at ss_cold. At 1.08 V and -40 C both devices sit near threshold at the trip
   point, and a 1 um by 2 um inverter draws 1.8 uA there against 22 uA at tt. Inverter
   stages now see only rail-to-rail or large, steep signals.

Current-integrating output nodes
   A replica-biased push-pull stage behind one CML stage, and a symmetric OTA behind two,
   took 290 to 330 ps, and their delay grew by 16 to 31 ps between 1.0 and 0.7 of the
   input. Their output nodes integrate a current that grows with the input slope, so the
   crossing comes later for a smaller input. A gain stage ahead of the integrating node
   reduced the change only to 20 ps, because at 1 GHz it cannot saturate the signal
   on 100 uA. The mirror stage kept in the converter has the same fault: its delay
   changes by 19 to 34 ps over the corners against 1 ps (c2c bench).

Offset cancelled by a duty-cycle loop
   A mirror stage ahead of the inverters balances near the diode voltage, not at the
   inverter threshold, and without correction the output stayed low. The output and its
   complement are now averaged and fed back to the opposite input gates, so the loop
   holds the duty near 50 % and cancels the offset of every stage inside it, including a
   DC offset of the interpolator. With only resistors and capacitors in the loop its gain
   is about VDD/(pi a) for a gate amplitude a, near 4, so a duty error of 0.1 % (ff_cold)
   to 2.5 % (ss_hot) remains. The filter capacitance was cut until the loop settled
   within 10 ns. With an ideal sine drive this also lowered the tt delay from 258 to
   227 ps, because the remaining 1 GHz ripple on the gates leads the input.

Converter mismatch left by the passive loop
   Over 20 mismatch samples the delay sigma was 3.35 ps at tt and 3.90 ps at ss_cold,
   and the offset sigma 5.3 and 5.9 mV, against 1.5 ps and 1.6 mV (c2c bench). Most of
   it is the offset of the mirror stage (4 um by 0.13 um pair, 2 um by 0.13 um mirror)
   that the loop leaves, about a fifth at a loop gain near 4. The loop needs an
   integrating amplifier so that its gain no longer rests on the input amplitude. The
   same runs show an interpolator DC offset of 16.5 mV sigma at the pi24 output, which
   the AC-coupled converter does not pass on.

Unbalanced interpolator bench
   The first pi bench loaded A with 80 positions and B with 43, so B lagged A by less
   than 90 deg and pi22 and pi17 read 0.8 and 2 deg low. Mirrored pi24 and pi22 cells
   now give A and B 89 positions each.

Ideal sources in the interpolator bench
   The pi bench drove the interpolators with 0.2 V sines through 270 ohm, with
   six cells on the inputs. It read the 22:9 cell at 21.1 deg, while in the top bench
   at tt the 22:9 cell's output is 23.8 deg behind the 24:0 cell's. The bench now feeds all eight cells from
   the core's own path (last limiters, coupling cell, five driver units, trunk
   coupling and the 20 fF trunk estimates), with two converters and two flip-flops
   on every output, and takes the stage delay from the 24:0 cell. The 22:9 cell then
   reads 24.1 deg and the 17:17 cell 47.2 deg at tt. The trunks carry a third
   harmonic of -27 dBc, so the weighted sums of the two cells' inputs already cross
   25.5 and 49.7 deg behind I'. The cells then pull back by 1.3 and 2.5 deg, because
   the 24:0 cell lags its input by more than they do, and a cell's delay through its
   output pole depends on the waveform it passes.

Hard drive at the last limiter
   A 0.3 V differential trapezoid with 100 ps edges straight into the last limiter
   gave trunks of 128 mV and -22.4 dBc of third harmonic, against 114.7 mV and
   -26.7 dBc in the top bench, and the 22:9 cell read 25.8 deg. In the core the
   limiters do not switch fully at 1 GHz: the last limiter's input is 250 mV of
   fundamental with -19.3 dBc of third harmonic and 140 ps of 20-80 % rise. The bench
   now drives a third limiter unit and its coupling cell with a 0.22 V trapezoid with
   250 ps edges, which reproduces that input within 0.3 mV and 0.1 dB, and the trunks
   within 0.4 mV and 0.5 dB.

Interpolator bench did not settle
   The drive first started at the edge of a half period. Through the coupling cells
   that left a differential step of 12 mV on the trunks, which decayed with about
   2.5 ns, and the 22:9 cell moved by 2.7 deg over 10 ns (0.48 deg between the last two
   periods at 9 ns). The drive now starts in the middle of a half period, where the
   coupling capacitors already hold their mean running charge, and the phases move by
   under 0.05 deg a period after 6 ns. Under mismatch the units' offsets still settle
   through the coupling cells, and after 6 ns one of 20 samples moved by 0.19 deg a
   period, so the bench settles for 8 ns. It prints no phase if they move by more
   than 0.2 deg.

Interpolator phase spread
   Over 20 mismatch samples at tt, each cell's phase behind the weighted sum of its
   own inputs spreads by 1.66 to 2.24 deg (4.6 to 6.2 ps), against 0.5 deg for pairs,
   loads and tails. The trunks carry 114 mV, a slope of 0.72 mV/ps at the crossing,
   where the plan asked for 0.35 V. A pair of 0.6 um by 0.26 um fingers has about
   3 mV of offset sigma, and the load resistors add about 1.7 mV referred to the
   input, so the spread follows from the trunk amplitude. It is not fixed. Meeting
   0.5 deg needs the offset over the slope cut by about four, for example the planned
   three times the trunk swing with about twice the pair and load area.

Interpolator tail headroom
   The tail margin is the least VDS - VDSAT over the last period of every tail and
   current sink in the eight cells, with VDSAT the PSP model's vdss saved in the
   transient. For the pi24 tail at tt, vdss is 0.295 V where VGS - VTH is 0.344 V and
   gds/gm has fallen to 0.1, so vdss marks the knee of the output curve. The tails
   sit 0.50 V above ground at tt, and their source nodes move by only 6 mV over a
   period at the trunk amplitude, so the crossing barely matters. The margin is
   least at ss_hot, not at ss_cold: -5.7 mV with code 100 and -57 mV with code 111,
   against 47 mV and -1 mV at ss_cold. At ss_hot a tail position carries 25 uA at
   0.36 V, where vdss is 0.37 V. It is not fixed. Twice the tail width at the same
   current would bring vdss near 0.26 V.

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

Layout
------

LVS refused the wire estimates
   The cparasitic capacitors in cells/*.spice stand in for wiring until the
   layout is extracted, and LVS counts them as ideal elements that no layout
   can hold. make layout writes the LVS schematic to build/layout/schematic
   as the cells with those lines removed, so the sizes still come from the
   cells alone.

Sink fingers split into two rows
   The script groups transistors into rows by finger width, and 2.1 um over
   three fingers did not equal 4.9 um over seven in floating point. The
   interpolator sinks fell into two rows with an odd number of fingers on each
   output, which the interleaving cannot place. Finger sizes are rounded to
   0.1 nm before they are compared.

Cells placed off the 5 nm grid
   Cells centred on the I/Q axis landed at half-nanometre offsets, and the
   kit's deck reported every shape in them as off grid. Placements are
   rounded to 10 nm, and wires take their coordinates from the rounded
   placement.

Metal4 pads between adjacent tracks
   Via pads of 0.4 um on neighbouring 0.6 um tracks left 0.2 um of Metal4
   against the 0.21 um rule. The pads under Metal5 drops are 0.38 um, which
   still meets the minimum area of 0.144 um2.

Signal nodes loaded by the floor plan
   The first drawn core placed each kind of cell in its own row across the
   block, so every stage reached the next on Metal4 runs of a hundred
   micrometres or more, with drops at the block's edges. Inside the cells
   every bus ran the full cell width and every port track the full cell
   height, next to its complement on a 0.6 um pitch. Extracted, the line taps
   carried 130 fF, the limiter outputs 48 fF against an estimate of 3 fF,
   and each trunk about 400 fF, and the interpolator outputs swung only 5 to
   9 mV. Much of that capacitance was coupling between neighbouring wires,
   often the two sides of one pair.

   Each path is now a column under the line, every stage placed under the
   one that drives it and joined to it by a jog of a few micrometres, with
   the quadrature stages in the line's load row under the units that drive
   them. Buses stop at their last connection, and port tracks span only
   their buses and the side from which they are reached. Signal tracks are
   on twice the supply pitch, the buses along a row of fingers and in the
   networks are on a 1 um pitch with the outputs in the middle of the stack,
   the coupling and low-pass cells carry their P and N parts in bands
   mirrored about their buses, and the trunks are on a 3 um pitch. The
   limiter and low-pass nodes now carry 11 to 16 fF, the line taps 51 to 56
   fF, the driver outputs 51 to 54 fF and the trunks 154 to 171 fF.

   The extracted core still gives no settled phase in the core testbench at
   tt. The line nodes carry 41 to 56 fF, set mostly by the quadrature
   stages' input buses across their 68-finger row and by the 48 um unit
   pitch that the quadrature stage's width sets, so the extracted line puts
   about 156 deg between a and b at 1 GHz. The quadrature stage then gives
   133 mV on I against 625 mV on Q, and the limiter chain, meant for a ratio
   near 1.73:1, never switches the I path fully. A narrower quadrature stage
   and load, or a line that is trimmed or locked, must come next.
