jwl model interpolator bench
.param tstop={6n + 3/fin}
.csparam tstop={tstop}
.tran 1p {tstop} 0 6p

vdd vdd 0 {vdd}
iref iref 0 50u
vtr2 btrim2 0 {vdd*b2}
vtr1 btrim1 0 {vdd*b1}
vtr0 btrim0 0 {vdd*b0}
xbias iref btrim0 btrim1 btrim2 vbn vbn vdd 0 jwl_rbias

* i and q in exact quadrature at the trunk amplitude and common mode, q lagging,
* from the output resistance of five driver units
vip sip 0 sin({cm} {amp/2} {fin} 0 0 90)
vin sin 0 sin({cm} {amp/2} {fin} 0 0 -90)
vqp sqp 0 sin({cm} {amp/2} {fin} 0 0 0)
vqn sqn 0 sin({cm} {amp/2} {fin} 0 0 180)
rip sip ip 270
rin sin in 270
rqp sqp qp 270
rqn sqn qn 270

* i with a known third harmonic, in phase and in quadrature, and i at 0.8 of the
* amplitude, each on its own pi24
vh1p sh1p 0 sin({cm} {amp/2} {fin} 0 0 90)
vh1n sh1n 0 sin({cm} {amp/2} {fin} 0 0 -90)
vx1p xh1p sh1p sin(0 {harmonic*amp/2} {3*fin} 0 0 90)
vx1n xh1n sh1n sin(0 {harmonic*amp/2} {3*fin} 0 0 -90)
rh1p xh1p h1p 270
rh1n xh1n h1n 270
vh2p sh2p 0 sin({cm} {amp/2} {fin} 0 0 90)
vh2n sh2n 0 sin({cm} {amp/2} {fin} 0 0 -90)
vx2p xh2p sh2p sin(0 {harmonic*amp/2} {3*fin} 0 0 180)
vx2n xh2n sh2n sin(0 {harmonic*amp/2} {3*fin} 0 0 0)
rh2p xh2p h2p 270
rh2n xh2n h2n 270
vlp slp 0 sin({cm} {0.8*amp/2} {fin} 0 0 90)
vln sln 0 sin({cm} {0.8*amp/2} {fin} 0 0 -90)
rlp slp lp 270
rln sln ln 270

* the cells; k17m on i and -q gives the stage delay with k17
xk24 ip in qp qn k24p k24n vbn vdd 0 jwl_pi24
xk22 ip in qp qn k22p k22n vbn vdd 0 jwl_pi22
xk17 ip in qp qn k17p k17n vbn vdd 0 jwl_pi17
xk17m ip in qn qp k17mp k17mn vbn vdd 0 jwl_pi17
xk22r qp qn ip in k22rp k22rn vbn vdd 0 jwl_pi22
xkh1 h1p h1n qp qn kh1p kh1n vbn vdd 0 jwl_pi24
xkh2 h2p h2n qp qn kh2p kh2n vbn vdd 0 jwl_pi24
xkl lp ln qp qn klp kln vbn vdd 0 jwl_pi24

* converter pairs with the output wire and a flip-flop clock pin, and the wire to them
xwk24p k24p 0 cparasitic c=6f
xwk24n k24n 0 cparasitic c=6f
xok24 k24p k24n ok24 vdd 0 jwl_c2c
xsk24 k24n k24p sk24 vdd 0 jwl_c2c
cok24 ok24 0 22.8f
csk24 sk24 0 22.8f
xwk22p k22p 0 cparasitic c=6f
xwk22n k22n 0 cparasitic c=6f
xok22 k22p k22n ok22 vdd 0 jwl_c2c
xsk22 k22n k22p sk22 vdd 0 jwl_c2c
cok22 ok22 0 22.8f
csk22 sk22 0 22.8f
xwk17p k17p 0 cparasitic c=6f
xwk17n k17n 0 cparasitic c=6f
xok17 k17p k17n ok17 vdd 0 jwl_c2c
xsk17 k17n k17p sk17 vdd 0 jwl_c2c
cok17 ok17 0 22.8f
csk17 sk17 0 22.8f
xwk17mp k17mp 0 cparasitic c=6f
xwk17mn k17mn 0 cparasitic c=6f
xok17m k17mp k17mn ok17m vdd 0 jwl_c2c
xsk17m k17mn k17mp sk17m vdd 0 jwl_c2c
cok17m ok17m 0 22.8f
csk17m sk17m 0 22.8f
xwk22rp k22rp 0 cparasitic c=6f
xwk22rn k22rn 0 cparasitic c=6f
xok22r k22rp k22rn ok22r vdd 0 jwl_c2c
xsk22r k22rn k22rp sk22r vdd 0 jwl_c2c
cok22r ok22r 0 22.8f
csk22r sk22r 0 22.8f
xwkh1p kh1p 0 cparasitic c=6f
xwkh1n kh1n 0 cparasitic c=6f
xokh1 kh1p kh1n okh1 vdd 0 jwl_c2c
xskh1 kh1n kh1p skh1 vdd 0 jwl_c2c
cokh1 okh1 0 22.8f
cskh1 skh1 0 22.8f
xwkh2p kh2p 0 cparasitic c=6f
xwkh2n kh2n 0 cparasitic c=6f
xokh2 kh2p kh2n okh2 vdd 0 jwl_c2c
xskh2 kh2n kh2p skh2 vdd 0 jwl_c2c
cokh2 okh2 0 22.8f
cskh2 skh2 0 22.8f
xwklp klp 0 cparasitic c=6f
xwkln kln 0 cparasitic c=6f
xokl klp kln okl vdd 0 jwl_c2c
xskl kln klp skl vdd 0 jwl_c2c
cokl okl 0 22.8f
cskl skl 0 22.8f

.save v(xok22.a) v(xok22.b) v(ip) v(in) v(h1p) v(h1n) v(h2p) v(h2n) v(lp) v(ln) v(k24p) v(k24n) v(ok24) v(k22p) v(k22n) v(ok22) v(k17p) v(k17n) v(ok17) v(k17mp) v(k17mn) v(ok17m) v(k22rp) v(k22rn) v(ok22r) v(kh1p) v(kh1n) v(okh1) v(kh2p) v(kh2n) v(okh2) v(klp) v(kln) v(okl)

.control
run
linearize
let vi = v(ip) - v(in)
let vpre = v(xok22.a) - v(xok22.b)
let vcmk = (v(k22p) + v(k22n))/2
let vh1 = v(h1p) - v(h1n)
let vh2 = v(h2p) - v(h2n)
let vl = v(lp) - v(ln)
let vk24 = v(k24p) - v(k24n)
let ok24 = v(ok24)
let vk22 = v(k22p) - v(k22n)
let ok22 = v(ok22)
let vk17 = v(k17p) - v(k17n)
let ok17 = v(ok17)
let vk17m = v(k17mp) - v(k17mn)
let ok17m = v(ok17m)
let vk22r = v(k22rp) - v(k22rn)
let ok22r = v(ok22r)
let vkh1 = v(kh1p) - v(kh1n)
let okh1 = v(okh1)
let vkh2 = v(kh2p) - v(kh2n)
let okh2 = v(okh2)
let vkl = v(klp) - v(kln)
let okl = v(okl)
set wr_singlescale
set wr_vecnames
wrdata pi.txt vpre vcmk vi vh1 vh2 vl vk24 ok24 vk22 ok22 vk17 ok17 vk17m ok17m vk22r ok22r vkh1 okh1 vkh2 okh2 vkl okl
.endc
.end
