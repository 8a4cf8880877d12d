* jwl_lpfd
.subckt jwl_lpfd INP INN OUTP OUTN VCM VSS

* two rc sections of 230 ohm and 300 fF behind the drivers' 270 ohm;
* the trunk and the interpolator gates behind the coupling capacitor are the last pole
xr1p INP N1P VSS rppd w=2u l=1.5u b=0
xr1n INN N1N VSS rppd w=2u l=1.5u b=0
xc1p N1P VSS cap_cmim w=14.1u l=14.1u
xc1n N1N VSS cap_cmim w=14.1u l=14.1u
xr2p N1P N2P VSS rppd w=2u l=1.5u b=0
xr2n N1N N2N VSS rppd w=2u l=1.5u b=0
xc2p N2P VSS cap_cmim w=14.1u l=14.1u
xc2n N2N VSS cap_cmim w=14.1u l=14.1u

* 2 pF series and 1.35 kohm to the bias: corner near 60 MHz, and no dc path from the
* limiters to the interpolators, so offsets and duty error upstream do not reach them
xcsp N2P OUTP cap_cmim w=36.5u l=36.5u
xcsn N2N OUTN cap_cmim w=36.5u l=36.5u
xrbp OUTP VCM VSS rppd w=1u l=5u b=0
xrbn OUTN VCM VSS rppd w=1u l=5u b=0
.ends jwl_lpfd
