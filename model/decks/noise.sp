jwl model noise bench
.options sparse

vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd*b2}
vtr1 btrim1 0 {vdd*b1}
vtr0 btrim0 0 {vdd*b0}
xbias iref btrim0 btrim1 btrim2 vbn vbn vdd 0 jwl_rbias

* every stage sits at its crossing: both inputs at the common mode that the stage
* before it gives in the transient benches, from noiseless sources

* line unit with a tap's load
vua ua 0 dc {unitcm} ac 1
vub ub 0 dc {unitcm}
xu ua ub uop uon vbn vdd 0 jwl_cml_unit
xun uop uon unp unn vbn vdd 0 jwl_cml_unit
xut uop uon uop uon utp utn vbn vdd 0 jwl_pi17
xcwup uop 0 cparasitic c=20f
xcwun uon 0 cparasitic c=20f
xccu uop uon cparasitic c=10f

* quadrature stage into the low-pass and a limiter
vqa qa 0 dc {unitcm} ac 1
vqb qb 0 dc {unitcm}
xq qa qb qb qa qop qon vbn vdd 0 jwl_pi17
xqf qop qon q0p q0n 0 jwl_lpf
xql q0p q0n qlp qln vbn vdd 0 jwl_cml_unit

* limiter into a limiter
vla la 0 dc {limitcm} ac 1
vlb lb 0 dc {limitcm}
xl la lb lop lon vbn vdd 0 jwl_cml_unit
xln lop lon lnp lnn vbn vdd 0 jwl_cml_unit

* pre-drivers into the low-pass and the drivers
vma ma 0 dc {limitcm} ac 1
vmb mb 0 dc {limitcm}
xm1 ma mb mop mon vbn vdd 0 jwl_cml_unit
xm2 ma mb mop mon vbn vdd 0 jwl_cml_unit
xcwmop mop 0 cparasitic c=12f
xcwmon mon 0 cparasitic c=12f
xccmo mop mon cparasitic c=4f
xmf mop mon m4p m4n 0 jwl_lpf
xmd m4p m4n mdp mdn vbn vdd 0 jwl_cml_unit
xcwmp m4p 0 cparasitic c=25f
xcwmn m4n 0 cparasitic c=25f

* drivers onto a trunk and its eight interpolator inputs
vda da 0 dc {limitcm} ac 1
vdb db 0 dc {limitcm}
xd1 da db tp tn vbn vdd 0 jwl_cml_unit
xd2 da db tp tn vbn vdd 0 jwl_cml_unit
xd3 da db tp tn vbn vdd 0 jwl_cml_unit
xd4 da db tp tn vbn vdd 0 jwl_cml_unit
xd5 da db tp tn vbn vdd 0 jwl_cml_unit
xcwtp tp 0 cparasitic c=100f
xcwtn tn 0 cparasitic c=100f
xcct tp tn cparasitic c=33f
xt0 tp tn tcp tcn td0p td0n vbn vdd 0 jwl_pi24
xt1 tp tn tcp tcn td1p td1n vbn vdd 0 jwl_pi22
xt2 tp tn tcp tcn td2p td2n vbn vdd 0 jwl_pi17
xt3 tcp tcn tp tn td3p td3n vbn vdd 0 jwl_pi22
xt4 tcp tcn tp tn td4p td4n vbn vdd 0 jwl_pi24
xt5 tcp tcn tn tp td5p td5n vbn vdd 0 jwl_pi22
xt6 tcp tcn tn tp td6p td6n vbn vdd 0 jwl_pi17
xt7 tn tp tcp tcn td7p td7n vbn vdd 0 jwl_pi22
vtc tcp tcn 0
vtcm tcn 0 {trunkcm}

* interpolator into its two converters
vpa pa 0 dc {trunkcm} ac 1
vpb pb 0 dc {trunkcm}
xp pa pb pa pb pop pon vbn vdd 0 jwl_pi22
xcwpp pop 0 cparasitic c=6f
xcwpn pon 0 cparasitic c=6f
xpc1 pop pon pc1 vdd 0 jwl_c2c
xpc2 pon pop pc2 vdd 0 jwl_c2c
cpc1 pc1 0 22.8f
cpc2 pc2 0 22.8f

* converter, at its preamplifier output. The mirror node after it has a gain of
* hundreds at the balanced operating point, far from what a passing edge sees, so
* the estimate stops at the preamplifier
vca ca 0 dc {picm} ac 1
vcb cb 0 dc {picm}
xc ca cb cout vdd 0 jwl_c2c
ccout cout 0 22.8f

* a lone rppd load resistor carrying 1 uA, whose noise from 0.1 to 1 GHz must be
* that of 4kTR; r3_cmc runs as an osdi model, and a silent one would void the estimate
irr 0 rr dc 1u ac 1
xrr rr 0 0 rppd w=1u l=5u b=0

.control
op
let rppd_ohm = v(rr)/1u
echo "rppd_ohm = $&rppd_ohm"
noise v(uop,uon) vua dec 10 1e6 50e9
echo "noise_unit_v = $&onoise_total"
noise v(q0p,q0n) vqa dec 10 1e6 50e9
echo "noise_quadrature_v = $&onoise_total"
noise v(lop,lon) vla dec 10 1e6 50e9
echo "noise_limiter_v = $&onoise_total"
noise v(m4p,m4n) vma dec 10 1e6 50e9
echo "noise_predriver_v = $&onoise_total"
noise v(tp,tn) vda dec 10 1e6 50e9
echo "noise_driver_v = $&onoise_total"
noise v(pop,pon) vpa dec 10 1e6 50e9
echo "noise_interpolator_v = $&onoise_total"
noise v(xc.a,xc.b) vca dec 10 1e6 50e9
echo "noise_converter_v = $&onoise_total"
noise v(rr) irr lin 10 1e8 1e9
echo "noise_rppd_v = $&onoise_total"
.endc
.end
