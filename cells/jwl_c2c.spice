* jwl_c2c
.subckt jwl_c2c INP INN OUT VDD VSS

* input coupling
* the bottom plates sit on the interpolator outputs; 54 fF against about 10 fF of gate
xcp GP INP cap_cmim w=6u l=6u
xcn GN INN cap_cmim w=6u l=6u

* duty-cycle loop
* OUT and OUTB are averaged and fed to the opposite gates, so the loop holds the
* output duty near 50 % and removes the offset of every stage inside it, the
* interpolator's included. The gates sit halfway between VDD and VDD/2.
xrap OUT AVGP VSS rppd w=0.5u l=46u b=0
xran OUTB AVGN VSS rppd w=0.5u l=46u b=0
xcap VSS AVGP VSS VSS sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcan VSS AVGN VSS VSS sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrfp AVGN GP VSS rppd w=0.5u l=92u b=0
xrfn AVGP GN VSS rppd w=0.5u l=92u b=0
xrup VDD GP VSS rppd w=0.5u l=92u b=0
xrun VDD GN VSS rppd w=0.5u l=92u b=0

* mirror stage
* the tail resistor sets about 140 uA at tt from the gate bias, with no reference of its own
xrt TAIL VSS VSS rppd w=1u l=8u b=0
xm1 X GP TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm2 Y GN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm3 X X VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 Y X VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverters
xm5n OUTB Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5p OUTB Y VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sized for one flip-flop clock pin and 20 fF
xm6n OUT OUTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm6p OUT OUTB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* wiring
xcw1 INP VSS cparasitic c=3f
xcw2 INN VSS cparasitic c=3f
xcw3 GP VSS cparasitic c=1f
xcw4 GN VSS cparasitic c=1f
xcw5 X VSS cparasitic c=1f
xcw6 Y VSS cparasitic c=1f
xcw7 OUTB VSS cparasitic c=1f
xcw8 OUT VSS cparasitic c=3f
.ends jwl_c2c
