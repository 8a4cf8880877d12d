jwl test-mode bench
.include cells/jwl_line.spice
.param running=0
.param freq=1e9
* valid rises up to about ten ring periods after the window closes at 220 ns
.param tstop=240n

* ring constants from the tt run of this bench (make tmode-constants), held for every corner
.include tmode_constants.inc
.csparam tfixed={tfixed}
.csparam ratio={ratio}
.csparam running={running}
.csparam supply={vdd}

vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd}
vtr1 btrim1 0 0
vtr0 btrim0 0 0
xbias iref btrim0 btrim1 btrim2 vbn vbn vdd 0 jwl_rbias

* sequence: 1 ghz lead-in, test rises at 8 ns with the clock running, the
* clock stops at 10 ns (or runs on), the tester clock opens the window at 20 ns
vrst rst_n 0 pwl(0 0 2n 0 2.04n {vdd})
vtest test 0 pwl(0 0 8n 0 8.04n {vdd})
vtclk tclk 0 pulse(0 {vdd} 20n 40p 40p 100n 200n)
vckp ckp 0 pulse(0 {vdd} 0 40p 40p {0.5/freq-40p} {1/freq} {10 + 1000*running})
vckn ckn 0 pulse({vdd} 0 0 40p 40p {0.5/freq-40p} {1/freq} {10 + 1000*running})
rckp ckp clkp 50
rckn ckn clkn 50

* ring: mux, line, quadrature stage into the limiter inputs, rclk converter
xmux clkp clkn dn dp test lp ln vbn vdd 0 jwl_tmux
xline lp ln ap an bp bn dp dn vbn vdd 0 jwl_line
xqi ap an bp bn ip in vbn vdd 0 jwl_pi17
xqq bp bn an ap qp qn vbn vdd 0 jwl_pi17
xli ip in i1p i1n vbn vdd 0 jwl_cml_unit
xlq qp qn q1p q1n vbn vdd 0 jwl_cml_unit
xrc dp dn rclk vdd 0 jwl_c2c
.include sg13g2_stdcell.spice
xff qr rclk rst_n rst_n vdd 0 sg13g2_dfrbpq_1

* counter, icarus through d_cosim; bridge delays of a few ps, not the 1 ns default
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=2p fall_delay=2p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
ain [rclk tclk rst_n test] [rclk_d tclk_d rst_n_d test_d] to_digital
.model counter_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jwl_tm_counter.vvp"]
acount [rclk_d tclk_d rst_n_d test_d] [valid_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] counter_model
aout [valid_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] [valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog

.save v(ap) v(an) v(bp) v(bn) v(dp) v(dn) v(lp) v(ln) v(valid)
+ v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.tran 2p {tstop} 0 5p

.control
run
let va = v(ap) - v(an)
let vb = v(bp) - v(bn)
let vd = v(dp) - v(dn)
let vl = v(lp) - v(ln)

* unit delay on the line, from the 1 ghz lead-in
meas tran ta when va=0 rise=1 td=6n
meas tran tb when vb=0 rise=1 td=$&ta
let td_line_ps = 1e12*(tb - ta)/3

* ring period and mux delay, in the middle of the window
meas tran tr1 when vd=0 rise=1 td=100n
meas tran tr2 when vd=0 rise=11 td=100n
let ring_period_ps = 1e12*(tr2 - tr1)/10
meas tran tm1 when vd=0 fall=1 td=100n
meas tran tm2 when vl=0 rise=1 td=$&tm1
let mux_delay_ps = 1e12*(tm2 - tm1)
let td_ring_ps = (ring_period_ps/2 - mux_delay_ps)/6

* ring amplitude at the start and the end of the window
meas tran amp_start pp vd from=24n to=30n
meas tran amp_end pp vd from=210n to=216n
let ring_amp_change_pct = 100*abs(amp_end - amp_start)/amp_start

* code at valid, and the unit delay that follows from it
meas tran t_valid when v(valid)=0.6 rise=1
let bits = (512*v(c9) + 256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0))/supply
meas tran code find bits at=$&t_valid
let td_code_ps = ratio*(1e12*200e-9/code/2 - tfixed*1e12)/6
let delay_err_pct = 100*abs(td_code_ps - td_line_ps)/td_line_ps
print td_line_ps td_ring_ps mux_delay_ps ring_period_ps ring_amp_change_pct code td_code_ps delay_err_pct
.endc
.end
