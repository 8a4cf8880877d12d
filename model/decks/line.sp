jwl model line bench
.param tstop={8n + 3/fin}
.csparam tstop={tstop}
.tran 1p {tstop} 0 6p

vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd*b2}
vtr1 btrim1 0 {vdd*b1}
vtr0 btrim0 0 {vdd*b0}
vtest test 0 0
xbias iref btrim0 btrim1 btrim2 vbn vbn vdd 0 jwl_rbias

* 50 ohm clock source with 40 ps edges, into the mux as in the top level
vckp ckp 0 pulse(0 {vdd} 0 40p 40p {0.5/fin-40p} {1/fin})
vckn ckn 0 pulse({vdd} 0 0 40p 40p {0.5/fin-40p} {1/fin})
rckp ckp clkp 50
rckn ckn clkn 50
xmux clkp clkn dn dp test lp ln vbn vdd 0 jwl_tmux
xline lp ln ap an bp bn dp dn vbn vdd 0 jwl_line

* quadrature stage and the low-pass into the first limiters, as in jwl_core
xqi ap an bp bn ip in vbn vdd 0 jwl_pi17
xqq bp bn an ap qp qn vbn vdd 0 jwl_pi17
xcwsip ip 0 cparasitic c=4f
xcwsin in 0 cparasitic c=4f
xcwsqp qp 0 cparasitic c=4f
xcwsqn qn 0 cparasitic c=4f
xfi0 ip in i0p i0n 0 jwl_lpf
xfq0 qp qn q0p q0n 0 jwl_lpf
xli1 i0p i0n i1p i1n vbn vdd 0 jwl_cml_unit
xlq1 q0p q0n q1p q1n vbn vdd 0 jwl_cml_unit
xli2 i1p i1n i2p i2n vbn vdd 0 jwl_cml_unit
xlq2 q1p q1n q2p q2n vbn vdd 0 jwl_cml_unit

* the mux's ring input and the rclk converter on d1
xorclk dp dn rclk vdd 0 jwl_c2c
crclk rclk 0 22.8f

.save v(ap) v(an) v(bp) v(bn) v(xline.t1p) v(xline.t1n) v(xline.t2p) v(xline.t2n)
+ v(ip) v(in) v(qp) v(qn) v(i0p) v(i0n) v(q0p) v(q0n) v(i1p) v(i1n)

.control
run
linearize
let va = v(ap) - v(an)
let vt1 = v(xline.t1p) - v(xline.t1n)
let vt2 = v(xline.t2p) - v(xline.t2n)
let vb = v(bp) - v(bn)
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vi0 = v(i0p) - v(i0n)
let vq0 = v(q0p) - v(q0n)
let vi1 = v(i1p) - v(i1n)
let vcm = (v(ap) + v(an))/2
let vcmq = (v(ip) + v(in))/2
let vcml = (v(i1p) + v(i1n))/2
set wr_singlescale
set wr_vecnames
wrdata line.txt va vt1 vt2 vb vi vq vi0 vq0 vi1 vcm vcmq vcml
.endc
.end
