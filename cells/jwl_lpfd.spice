* jwl_lpfd
.subckt jwl_lpfd INP INN OUTP OUTN VCM VSS

* one rc section of 150 ohm and 150 fF behind the drivers' 270 ohm; the trunk and the
* interpolator gates behind the coupling capacitor are the second pole
xr1p INP N1P VSS rppd w=2u l=1u b=0
xr1n INN N1N VSS rppd w=2u l=1u b=0
xc1p N1P VSS cap_cmim w=10u l=10u
xc1n N1N VSS cap_cmim w=10u l=10u

* 2 pF series and 1.35 kohm to the bias: corner near 60 MHz, and no dc path from the
* limiters to the interpolators, so offsets and duty error upstream do not reach them
xcsp N1P OUTP cap_cmim w=36.5u l=36.5u
xcsn N1N OUTN cap_cmim w=36.5u l=36.5u
xrbp OUTP VCM VSS rppd w=1u l=5u b=0
xrbn OUTN VCM VSS rppd w=1u l=5u b=0
.ends jwl_lpfd
