jwl pi bench
.param freq={fin}
.param cm={vdd-0.17} amp=0.2 rsrc=270

vdd vdd 0 {vdd}
ibias vdd vbn 250u
xmb vbn vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* quadrature drive, a leading b by 90 deg; rsrc is the output resistance of the driver units
vap sap 0 sin({cm} {amp/2} {freq} 0 0 0)
van san 0 sin({cm} {amp/2} {freq} 0 0 180)
vbp sbp 0 sin({cm} {amp/2} {freq} 0 0 -90)
vbn sbn 0 sin({cm} {amp/2} {freq} 0 0 90)
rap sap ap {rsrc}
ran san an {rsrc}
rbp sbp bp {rsrc}
rbn sbn bn {rsrc}

* the three cells, and a 17:17 cell on a and -b whose phase with pi17 gives the stage delay
x24 ap an bp bn o24p o24n vbn vdd 0 jwl_pi24
x22 ap an bp bn o22p o22n vbn vdd 0 jwl_pi22
x17 ap an bp bn o17p o17n vbn vdd 0 jwl_pi17
x17m ap an bn bp omp omn vbn vdd 0 jwl_pi17

* mirrored cells, so that a and b carry 89 positions each
x24r bp bn ap an r24p r24n vbn vdd 0 jwl_pi24
x22r bp bn ap an r22p r22n vbn vdd 0 jwl_pi22

* converter pairs, the second one swapped
xc24a o24p o24n k24a vdd 0 jwl_c2c
xc24b o24n o24p k24b vdd 0 jwl_c2c
xc22a o22p o22n k22a vdd 0 jwl_c2c
xc22b o22n o22p k22b vdd 0 jwl_c2c
xc17a o17p o17n k17a vdd 0 jwl_c2c
xc17b o17n o17p k17b vdd 0 jwl_c2c
xcma omp omn kma vdd 0 jwl_c2c
xcmb omn omp kmb vdd 0 jwl_c2c
xr24a r24p r24n kr24a vdd 0 jwl_c2c
xr24b r24n r24p kr24b vdd 0 jwl_c2c
xr22a r22p r22n kr22a vdd 0 jwl_c2c
xr22b r22n r22p kr22b vdd 0 jwl_c2c
ckr24a kr24a 0 20f
ckr24b kr24b 0 20f
ckr22a kr22a 0 20f
ckr22b kr22b 0 20f
ck24a k24a 0 20f
ck24b k24b 0 20f
ck22a k22a 0 20f
ck22b k22b 0 20f
ck17a k17a 0 20f
ck17b k17b 0 20f
ckma kma 0 20f
ckmb kmb 0 20f

.save v(ap) v(an) v(o24p) v(o24n) v(o22p) v(o22n) v(o17p) v(o17n) v(omp) v(omn)

.control
tran 1p 10n 4n

let va = v(ap)-v(an)
let v24 = v(o24p)-v(o24n)
let v22 = v(o22p)-v(o22n)
let v17 = v(o17p)-v(o17n)
let vm = v(omp)-v(omn)

* zero crossings, rising, taken from a quarter period before the crossing of a
meas tran ta when va=0 rise=2 td=5n
meas tran ta2 when va=0 rise=3 td=5n
let period = ta2-ta
let tq = ta-period/4
meas tran t24 when v24=0 rise=1 td=$&tq
meas tran t22 when v22=0 rise=1 td=$&tq
meas tran t17 when v17=0 rise=1 td=$&tq
meas tran tm when vm=0 rise=1 td=$&tq
let p24 = 360*(t24-ta)/period
let p22 = 360*(t22-ta)/period
let p17 = 360*(t17-ta)/period
let pm = 360*(tm-ta)/period
let stage = (p17+pm)/2
let pi24_phase_deg = p24-stage
let pi22_phase_deg = p22-stage
let pi17_phase_deg = p17-stage
print pi24_phase_deg pi22_phase_deg pi17_phase_deg

* fundamental and third harmonic by a fourier fit over three periods
let w = 2*pi/period
let tstop = ta+3*period
foreach cell 24 22 17
  let vo = v{$cell}
  let c1 = vo*cos(w*time)
  let s1 = vo*sin(w*time)
  let c3 = vo*cos(3*w*time)
  let s3 = vo*sin(3*w*time)
  meas tran mc1 avg c1 from=$&ta to=$&tstop
  meas tran ms1 avg s1 from=$&ta to=$&tstop
  meas tran mc3 avg c3 from=$&ta to=$&tstop
  meas tran ms3 avg s3 from=$&ta to=$&tstop
  let pi{$cell}_amp_mv = 2000*sqrt(mc1^2+ms1^2)
  let pi{$cell}_h3_dbc = 20*log10(sqrt(mc3^2+ms3^2)/sqrt(mc1^2+ms1^2))
  print pi{$cell}_amp_mv pi{$cell}_h3_dbc
  unlet mc1 ms1 mc3 ms3
end
.endc
.end
