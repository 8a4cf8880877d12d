jwl core bench
.include cells/jwl_rbias.spice
.include cells/jwl_tmux.spice
.include cells/jwl_c2c.spice
.param freq={fin}
.param tstop={12n + 4/freq}
.csparam tper={1/freq}
.csparam tstop={tstop}
* 4 ps largest step, as in the top bench, where 6 ps misread the step and duty error at
* ss_hot and 1.1 GHz (design notes); here 6 ps read 2.85 deg at ss_hot and 1.1 GHz against
* 2.74 deg at 4 ps, and 3.27 against 3.29 deg at ss_cold and 1.1 GHz
.tran 1p {tstop} 0 4p

vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd}
vtr1 btrim1 0 0
vtr0 btrim0 0 0
vtest test 0 0
xbias iref btrim0 btrim1 btrim2 vbn vbn vdd 0 jwl_rbias

* 50 ohm clock source, 40 ps edges, into the mux as in the top level
vckp ckp 0 pulse(0 {vdd} 0 40p 40p {0.5/freq-40p} {1/freq})
vckn ckn 0 pulse({vdd} 0 0 40p 40p {0.5/freq-40p} {1/freq})
rckp ckp clkp 50
rckn ckn clkn 50
xmux clkp clkn dn dp test lp ln vbn vdd 0 jwl_tmux

xcore lp ln dp dn p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n
+ vbn vdd 0 jwl_core

* next stage: two converters on every interpolator, the second swapped, and the rclk
* converter on d1. Each converter drives the 20 ff of the output wire and a flip-flop's
* clock pin, here as the pin's Liberty capacitance (2.8 ff typical, sg13g2_dfrbpq_1);
* the top bench carries the flip-flops themselves. They sit four stages behind the
* interpolators, and as cells they would be 544 of the bench's devices.
xo0 p0p p0n o0 vdd 0 jwl_c2c
xo1 p1p p1n o1 vdd 0 jwl_c2c
xo2 p2p p2n o2 vdd 0 jwl_c2c
xo3 p3p p3n o3 vdd 0 jwl_c2c
xo4 p4p p4n o4 vdd 0 jwl_c2c
xo5 p5p p5n o5 vdd 0 jwl_c2c
xo6 p6p p6n o6 vdd 0 jwl_c2c
xo7 p7p p7n o7 vdd 0 jwl_c2c
xo8 p0n p0p o8 vdd 0 jwl_c2c
xo9 p1n p1p o9 vdd 0 jwl_c2c
xo10 p2n p2p o10 vdd 0 jwl_c2c
xo11 p3n p3p o11 vdd 0 jwl_c2c
xo12 p4n p4p o12 vdd 0 jwl_c2c
xo13 p5n p5p o13 vdd 0 jwl_c2c
xo14 p6n p6p o14 vdd 0 jwl_c2c
xo15 p7n p7p o15 vdd 0 jwl_c2c
xorc dp dn rclk vdd 0 jwl_c2c
cl0 o0 0 22.8f
cl1 o1 0 22.8f
cl2 o2 0 22.8f
cl3 o3 0 22.8f
cl4 o4 0 22.8f
cl5 o5 0 22.8f
cl6 o6 0 22.8f
cl7 o7 0 22.8f
cl8 o8 0 22.8f
cl9 o9 0 22.8f
cl10 o10 0 22.8f
cl11 o11 0 22.8f
cl12 o12 0 22.8f
cl13 o13 0 22.8f
cl14 o14 0 22.8f
cl15 o15 0 22.8f
clr rclk 0 22.8f

* interpolator outputs to converters, estimated
cw0p p0p 0 6f
cw0n p0n 0 6f
cw1p p1p 0 6f
cw1n p1n 0 6f
cw2p p2p 0 6f
cw2n p2n 0 6f
cw3p p3p 0 6f
cw3n p3n 0 6f
cw4p p4p 0 6f
cw4n p4n 0 6f
cw5p p5p 0 6f
cw5n p5n 0 6f
cw6p p6p 0 6f
cw6n p6n 0 6f
cw7p p7p 0 6f
cw7n p7n 0 6f

.save v(p0p) v(p0n) v(p1p) v(p1n) v(p2p) v(p2n) v(p3p) v(p3n)
+ v(p4p) v(p4n) v(p5p) v(p5n) v(p6p) v(p6n) v(p7p) v(p7n)
+ v(xcore.ap) v(xcore.an) v(xcore.bp) v(xcore.bn) v(xcore.i5p) v(xcore.i5n) v(xcore.q5p) v(xcore.q5n)
+ v(xcore.idp) v(xcore.idn) v(xcore.qdp) v(xcore.qdn)

.control
run
linearize

* line phase, i/q ratio after the limiters and trunk amplitude over the last two periods
let tfrom = tstop - 2*tper
let w = 2*pi/tper
let inside = time ge tfrom
let share = mean(inside)
let va = v(xcore.ap) - v(xcore.an)
let vb = v(xcore.bp) - v(xcore.bn)
meas tran ta when va=0 rise=last
meas tran tb when vb=0 rise=last
let line_deg = 360*((tb - ta)/tper - floor((tb - ta)/tper))
let vi = v(xcore.i5p) - v(xcore.i5n)
let vq = v(xcore.q5p) - v(xcore.q5n)
let ai = sqrt(mean(vi*cos(w*time)*inside)^2 + mean(vi*sin(w*time)*inside)^2)
let aq = sqrt(mean(vq*cos(w*time)*inside)^2 + mean(vq*sin(w*time)*inside)^2)
let iq_ratio = max(ai/aq, aq/ai)
let vit = v(xcore.idp) - v(xcore.idn)
let vqt = v(xcore.qdp) - v(xcore.qdn)
let ait = sqrt(mean(vit*cos(w*time)*inside)^2 + mean(vit*sin(w*time)*inside)^2)
let aqt = sqrt(mean(vqt*cos(w*time)*inside)^2 + mean(vqt*sin(w*time)*inside)^2)
let trunk_amp_mv = 2000*min(ait, aqt)/share
print line_deg iq_ratio trunk_amp_mv

set wr_singlescale
set wr_vecnames
wrdata interpolators.txt v(p0p) v(p0n) v(p1p) v(p1n) v(p2p) v(p2n) v(p3p) v(p3n) v(p4p) v(p4n) v(p5p) v(p5n) v(p6p) v(p6n) v(p7p) v(p7n)
.endc
.end
