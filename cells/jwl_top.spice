* jwl_top
.subckt jwl_top CLKP CLKN IREF BTRIM0 BTRIM1 BTRIM2 TEST
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15
+ RCLK VDD VSS

xbias IREF BTRIM0 BTRIM1 BTRIM2 VBN VBN VDD VSS jwl_rbias

* d1 enters crossed, so the test ring has one inversion
xmux CLKP CLKN DN DP TEST LP LN VBN VDD VSS jwl_tmux

xcore LP LN DP DN
+ P0P P0N P1P P1N P2P P2N P3P P3N P4P P4N P5P P5N P6P P6N P7P P7N VBN VDD VSS jwl_core

* converters; the second of each pair has its inputs swapped
xo0 P0P P0N OUT0 VDD VSS jwl_c2c
xo1 P1P P1N OUT1 VDD VSS jwl_c2c
xo2 P2P P2N OUT2 VDD VSS jwl_c2c
xo3 P3P P3N OUT3 VDD VSS jwl_c2c
xo4 P4P P4N OUT4 VDD VSS jwl_c2c
xo5 P5P P5N OUT5 VDD VSS jwl_c2c
xo6 P6P P6N OUT6 VDD VSS jwl_c2c
xo7 P7P P7N OUT7 VDD VSS jwl_c2c
xo8 P0N P0P OUT8 VDD VSS jwl_c2c
xo9 P1N P1P OUT9 VDD VSS jwl_c2c
xo10 P2N P2P OUT10 VDD VSS jwl_c2c
xo11 P3N P3P OUT11 VDD VSS jwl_c2c
xo12 P4N P4P OUT12 VDD VSS jwl_c2c
xo13 P5N P5P OUT13 VDD VSS jwl_c2c
xo14 P6N P6P OUT14 VDD VSS jwl_c2c
xo15 P7N P7P OUT15 VDD VSS jwl_c2c
xorclk DP DN RCLK VDD VSS jwl_c2c

* interpolator outputs to converters, estimated
xcw0p P0P VSS cparasitic c=6f
xcw0n P0N VSS cparasitic c=6f
xcw1p P1P VSS cparasitic c=6f
xcw1n P1N VSS cparasitic c=6f
xcw2p P2P VSS cparasitic c=6f
xcw2n P2N VSS cparasitic c=6f
xcw3p P3P VSS cparasitic c=6f
xcw3n P3N VSS cparasitic c=6f
xcw4p P4P VSS cparasitic c=6f
xcw4n P4N VSS cparasitic c=6f
xcw5p P5P VSS cparasitic c=6f
xcw5n P5N VSS cparasitic c=6f
xcw6p P6P VSS cparasitic c=6f
xcw6n P6N VSS cparasitic c=6f
xcw7p P7P VSS cparasitic c=6f
xcw7n P7N VSS cparasitic c=6f
.ends jwl_top
