* jwl_vcm
.subckt jwl_vcm VCMT VCML VDD VSS

* string of twenty equal segments, about 5.2 kohm each
* VCMT is 0.95 VDD for the interpolator inputs, whose tails then keep their headroom at ss_cold;
* VCML is 0.85 VDD, near a unit's output common mode, for limiter, driver and mux inputs
xr01 VDD VCMT VSS rppd w=0.5u l=10u b=0
xr02 VCMT R02 VSS rppd w=0.5u l=10u b=0
xr03 R02 VCML VSS rppd w=0.5u l=10u b=0
xr04 VCML R04 VSS rppd w=0.5u l=10u b=0
xr05 R04 R05 VSS rppd w=0.5u l=10u b=0
xr06 R05 R06 VSS rppd w=0.5u l=10u b=0
xr07 R06 R07 VSS rppd w=0.5u l=10u b=0
xr08 R07 R08 VSS rppd w=0.5u l=10u b=0
xr09 R08 R09 VSS rppd w=0.5u l=10u b=0
xr10 R09 R10 VSS rppd w=0.5u l=10u b=0
xr11 R10 R11 VSS rppd w=0.5u l=10u b=0
xr12 R11 R12 VSS rppd w=0.5u l=10u b=0
xr13 R12 R13 VSS rppd w=0.5u l=10u b=0
xr14 R13 R14 VSS rppd w=0.5u l=10u b=0
xr15 R14 R15 VSS rppd w=0.5u l=10u b=0
xr16 R15 R16 VSS rppd w=0.5u l=10u b=0
xr17 R16 R17 VSS rppd w=0.5u l=10u b=0
xr18 R17 R18 VSS rppd w=0.5u l=10u b=0
xr19 R18 R19 VSS rppd w=0.5u l=10u b=0
xr20 R19 VSS VSS rppd w=0.5u l=10u b=0

* decoupling, 1 pF each; the coupling resistors return their signal currents here
xct VCMT VSS cap_cmim w=26u l=26u
xcl VCML VSS cap_cmim w=26u l=26u
.ends jwl_vcm
