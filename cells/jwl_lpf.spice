* jwl_lpf
.subckt jwl_lpf INP INN OUTP OUTN VSS

* three equal rc sections, 0.45 kohm and 54 ff; with the 1.35 kohm limiter
* output as source the third harmonic drops by about 8 db against the fundamental
xr1p INP N1P VSS rppd w=1u l=1.5u b=0
xr1n INN N1N VSS rppd w=1u l=1.5u b=0
xc1p N1P VSS cap_cmim w=6u l=6u
xc1n N1N VSS cap_cmim w=6u l=6u

xr2p N1P N2P VSS rppd w=1u l=1.5u b=0
xr2n N1N N2N VSS rppd w=1u l=1.5u b=0
xc2p N2P VSS cap_cmim w=6u l=6u
xc2n N2N VSS cap_cmim w=6u l=6u

xr3p N2P OUTP VSS rppd w=1u l=1.5u b=0
xr3n N2N OUTN VSS rppd w=1u l=1.5u b=0
xc3p OUTP VSS cap_cmim w=6u l=6u
xc3n OUTN VSS cap_cmim w=6u l=6u
.ends jwl_lpf
