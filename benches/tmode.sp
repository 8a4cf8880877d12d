jwl test-mode bench
.include cells/jwl_line.spice
.param running=0
.param freq=1e9
.param tstop=240n

* ring constants from the tt run of this bench, held for every corner
.param tfixed=0p
.param ratio=1
.csparam tfixed={tfixed}
.csparam ratio={ratio}
.csparam running={running}

vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd}
vtr1 btrim1 0 0
vtr0 btrim0 0 0
xbias iref btrim0 btrim1 btrim2 vbn vdd 0 jwl_rbias

* sequence: 1 ghz lead-in, test rises at 8 ns with the clock running, the
* clock stops at 10.5 ns (or runs on), the tester clock opens the window at 20 ns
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
.end
