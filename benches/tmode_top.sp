jwl test-mode bench, whole macro
.include cells/jwl_line.spice
.include cells/jwl_core.spice
.include cells/jwl_top.spice
.param running=0
.param freq=1e9
* valid rises up to about ten ring periods after the window closes at 220 ns
.param tstop=240n

* the reduced bench's ring constants, so that the two codes compare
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

* sequence as in the reduced bench: 1 ghz lead-in, test rises at 8 ns, the clock
* stops at 10 ns (or runs on), the tester clock opens the window at 20 ns
vrst rst_n 0 pwl(0 0 2n 0 2.04n {vdd})
vtest test 0 pwl(0 0 8n 0 8.04n {vdd})
vtclk tclk 0 pulse(0 {vdd} 20n 40p 40p 100n 200n)
vckp ckp 0 pulse(0 {vdd} 0 40p 40p {0.5/freq-40p} {1/freq} {10 + 1000*running})
vckn ckn 0 pulse({vdd} 0 0 40p 40p {0.5/freq-40p} {1/freq} {10 + 1000*running})
rckp ckp clkp 50
rckn ckn clkn 50

xdut clkp clkn iref btrim0 btrim1 btrim2 test
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ rclk vdd 0 jwl_top

* outputs: 20 ff and a flip-flop clock pin (its liberty capacitance, 2.8 ff) each;
* rclk drives the counter and one flip-flop as in the reduced bench
cl0 out0 0 22.8f
cl1 out1 0 22.8f
cl2 out2 0 22.8f
cl3 out3 0 22.8f
cl4 out4 0 22.8f
cl5 out5 0 22.8f
cl6 out6 0 22.8f
cl7 out7 0 22.8f
cl8 out8 0 22.8f
cl9 out9 0 22.8f
cl10 out10 0 22.8f
cl11 out11 0 22.8f
cl12 out12 0 22.8f
cl13 out13 0 22.8f
cl14 out14 0 22.8f
cl15 out15 0 22.8f
.include sg13g2_stdcell.spice
xff qr rclk rst_n rst_n vdd 0 sg13g2_dfrbpq_1

* counter, icarus through d_cosim; bridge delays of a few ps, not the 1 ns default
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=2p fall_delay=2p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
ain [rclk tclk rst_n test] [rclk_d tclk_d rst_n_d test_d] to_digital
.model counter_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jwl_tm_counter.vvp"]
acount [rclk_d tclk_d rst_n_d test_d] [valid_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] counter_model
aout [valid_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] [valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog

.save v(xdut.xcore.ap) v(xdut.xcore.an) v(xdut.xcore.bp) v(xdut.xcore.bn) v(xdut.dp) v(xdut.dn)
+ v(xdut.lp) v(xdut.ln) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.tran 2p {tstop} 0 5p

.control
run
let va = v(xdut.xcore.ap) - v(xdut.xcore.an)
let vb = v(xdut.xcore.bp) - v(xdut.xcore.bn)
let vd = v(xdut.dp) - v(xdut.dn)
let vl = v(xdut.lp) - v(xdut.ln)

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
