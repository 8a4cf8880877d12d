jwl quadrature bench
.include cells/jwl_line.spice
.param freq={fin}
.param tstop={8n + 3/freq}
.csparam tper={1/freq}
.csparam tstop={tstop}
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

* mux, line and quadrature stage as in the core
xmux clkp clkn dn dp sel lp ln vbn vdd 0 jwl_tmux
xline lp ln ap an bp bn dp dn vbn vdd 0 jwl_line
xqi ap an bp bn ip in vbn vdd 0 jwl_pi17
xqq bp bn an ap qp qn vbn vdd 0 jwl_pi17

* low-pass and first limiter, loaded by the second, as in the core
xfi ip in i0p i0n 0 jwl_lpf
xfq qp qn q0p q0n 0 jwl_lpf
xli i0p i0n i1p i1n vbn vdd 0 jwl_cml_unit
xlq q0p q0n q1p q1n vbn vdd 0 jwl_cml_unit
xli2 i1p i1n i2p i2n vbn vdd 0 jwl_cml_unit
xlq2 q1p q1n q2p q2n vbn vdd 0 jwl_cml_unit
xrc dp dn rclk vdd 0 jwl_c2c
crc rclk 0 20f

.save v(ap) v(an) v(bp) v(bn) v(i1p) v(i1n) v(q1p) v(q1n)

.control
run
let tfrom = tstop - 2*tper
let va = v(ap) - v(an)
let vb = v(bp) - v(bn)
let vi = v(i1p) - v(i1n)
let vq = v(q1p) - v(q1n)
meas tran ta when va=0 rise=last
meas tran tb when vb=0 rise=last
meas tran ti when vi=0 rise=last
meas tran tq when vq=0 rise=last
meas tran aa pp va from=$&tfrom to=$&tstop
meas tran ab pp vb from=$&tfrom to=$&tstop
meas tran ai pp vi from=$&tfrom to=$&tstop
meas tran aq pp vq from=$&tfrom to=$&tstop

* separations as delays, folded into one period
let line_phase_deg = 360*((tb - ta)/tper - floor((tb - ta)/tper))
let iq_sep_deg = 360*((tq - ti)/tper - floor((tq - ti)/tper))
let b_over_a = ab/aa
let iq_ratio_first = ai/aq
print line_phase_deg iq_sep_deg b_over_a iq_ratio_first
.endc
.end
