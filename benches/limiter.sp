jwl limiter bench
.include cells/jwl_line.spice
.include cells/jwl_core.spice
.param freq={fin}
.param tstop={10n + 2/freq}
.csparam tper={1/freq}
.csparam tstop={tstop}
.csparam fclk={freq}
.tran 1p {tstop} 0 3p

vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd}
vtr1 btrim1 0 0
vtr0 btrim0 0 0
vsel sel 0 0
xbias iref btrim0 btrim1 btrim2 vbn vbn vdd 0 jwl_rbias

* 50 ohm clock source, 40 ps edges
vckp ckp 0 pulse(0 {vdd} 0 40p 40p {0.5/freq-40p} {1/freq})
vckn ckn 0 pulse({vdd} 0 0 40p 40p {0.5/freq-40p} {1/freq})
rckp ckp clkp 50
rckn ckn clkn 50

xmux clkp clkn dn dp sel lp ln vbn vdd 0 jwl_tmux
xcore lp ln dp dn p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n
+ vbn vdd 0 jwl_core

* converter pairs as in the top level, 20 ff each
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
co0 o0 0 20f
co1 o1 0 20f
co2 o2 0 20f
co3 o3 0 20f
co4 o4 0 20f
co5 o5 0 20f
co6 o6 0 20f
co7 o7 0 20f
co8 o8 0 20f
co9 o9 0 20f
co10 o10 0 20f
co11 o11 0 20f
co12 o12 0 20f
co13 o13 0 20f
co14 o14 0 20f
co15 o15 0 20f
corc rclk 0 20f

.save v(xcore.i5p) v(xcore.i5n) v(xcore.q5p) v(xcore.q5n)
+ v(p0p) v(p0n) v(p1p) v(p1n) v(p2p) v(p2n) v(p3p) v(p3n)
+ v(p4p) v(p4n) v(p5p) v(p5n) v(p6p) v(p6n) v(p7p) v(p7n)

.control
run
linearize
let tfrom = tstop - 2*tper
let w = 2*pi*fclk
let inside = time ge tfrom
let share = mean(inside)

* fundamental and third harmonic over the last two periods, by a plain dft
let vi = v(xcore.i5p) - v(xcore.i5n)
let vq = v(xcore.q5p) - v(xcore.q5n)
let ai = 2*sqrt(mean(vi*cos(w*time)*inside)^2 + mean(vi*sin(w*time)*inside)^2)/share
let aq = 2*sqrt(mean(vq*cos(w*time)*inside)^2 + mean(vq*sin(w*time)*inside)^2)/share
let iq_ratio = max(ai/aq, aq/ai)

let h3_dbc = -200
let pi_amp_mv = 1e6
foreach k 0 1 2 3 4 5 6 7
  let dk = v(p{$k}p) - v(p{$k}n)
  let a1 = sqrt(mean(dk*cos(w*time)*inside)^2 + mean(dk*sin(w*time)*inside)^2)
  let a3 = sqrt(mean(dk*cos(3*w*time)*inside)^2 + mean(dk*sin(3*w*time)*inside)^2)
  let h3_dbc = max(h3_dbc, 20*log10(a3/a1))
  let pi_amp_mv = min(pi_amp_mv, 2000*a1/share)
end
print iq_ratio h3_dbc pi_amp_mv
.endc
.end
