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

Top bench run time
   The first top run took 412 s of CPU with a 1 ps step limit and 12 ns of
   settling. A 3 ps limit and 8 ns of settling gave the same figures within
   0.01 deg in 124 s.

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
