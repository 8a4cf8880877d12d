jwl replica bias, unit and converter start-up from a supply ramp
.include sg13g2_stdcell.spice

* supply ramp, 0 to vdd in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})

* reference current through a mirror, so IREF never leaves the rails during the ramp
iref vdd irefd 50u
xmrd irefd irefd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmro iref irefd 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* default trim 100
xrb iref 0 0 vdd vbn vbn vdd 0 jwl_rbias

* gate load of the other tails in the design
xcl vbn 0 cap_cmim w=31u l=31u

* 1 GHz clock from 50 ohm, running from the start
vck ck 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
vckb ckb 0 pulse({vdd} 0 0 40p 40p 460p 1n)
rck ck ckr 50
rckb ckb ckbr 50

xu ckr ckbr up un vbn vdd 0 jwl_cml_unit
xc up un out vdd 0 jwl_c2c

* converter load: one flip-flop clock pin and 20 fF
xff q out 0 vdd vdd 0 sg13g2_dfrbpq_1
cload out 0 20f

* time_ns runs from the end of the ramp (100 ns) to the later of two events:
* VBN enters and stays within 1 % of its final value (mean over 500 to 600 ns), and the
* converter output first falls below 10 % of VDD after rising above 90 %.
* A VBN still drifting by 0.1 % between the last two 100 ns windows, or an output that no
* longer toggles rail to rail at the end, gives a figure far above the limit.
.control
tran 20p 600n
let vdd_final=v(vdd)[length(v(vdd))-1]
let high=0.9*vdd_final
let low=0.1*vdd_final
meas tran vbn_final avg v(vbn) from=500n to=600n > /dev/null
meas tran vbn_before avg v(vbn) from=400n to=500n > /dev/null
let vbn_error=abs(v(vbn)-vbn_final)-0.01*vbn_final
meas tran t_bias when vbn_error=0 cross=last > /dev/null
meas tran t_high when v(out)=$&high rise=1 td=100n > /dev/null
meas tran t_low when v(out)=$&low fall=1 td=$&t_high > /dev/null
meas tran out_max max v(out) from=590n to=600n > /dev/null
meas tran out_min min v(out) from=590n to=600n > /dev/null

let t_ready=t_bias
if t_low > t_bias
  let t_ready=t_low
end
if out_max < high | out_min > low | abs(vbn_final-vbn_before) > 1e-3*vbn_final
  let t_ready=1e-3
end
let time_ns=(t_ready-100n)*1e9
print time_ns
.endc
.end
