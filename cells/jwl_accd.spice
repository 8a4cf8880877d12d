* jwl_accd
.subckt jwl_accd INP INN OUTP OUTN VCM VSS

* three rc sections of 0.45 kohm and 54 fF behind the last limiter, so that the drivers
* see a near-sinusoidal input and stay out of hard limiting
xr1p INP N1P VSS rppd w=1u l=1.5u b=0
xr1n INN N1N VSS rppd w=1u l=1.5u b=0
xc1p N1P VSS cap_cmim w=6u l=6u
xc1n N1N VSS cap_cmim w=6u l=6u
xr2p N1P N2P VSS rppd w=1u l=1.5u b=0
xr2n N1N N2N VSS rppd w=1u l=1.5u b=0
xc2p N2P VSS cap_cmim w=6u l=6u
xc2n N2N VSS cap_cmim w=6u l=6u
xr3p N2P N3P VSS rppd w=1u l=1.5u b=0
xr3n N2N N3N VSS rppd w=1u l=1.5u b=0
xc3p N3P VSS cap_cmim w=6u l=6u
xc3n N3N VSS cap_cmim w=6u l=6u

* 1 pF series, about 0.85 of the signal across the five driver units' inputs
xcp N3P OUTP cap_cmim w=26u l=26u
xcn N3N OUTN cap_cmim w=26u l=26u

* 2.6 kohm to the bias, so the high-pass corner sits near 60 MHz
xrp OUTP VCM VSS rppd w=0.5u l=5u b=0
xrn OUTN VCM VSS rppd w=0.5u l=5u b=0

* wiring, estimated
xcwp OUTP VSS cparasitic c=5f
xcwn OUTN VSS cparasitic c=5f
.ends jwl_accd
