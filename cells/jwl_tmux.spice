* jwl_tmux
.subckt jwl_tmux I0P I0N I1P I1N SEL OUTP OUTN VBN VDD VSS

* loads, as in the unit
xrp VDD OUTN VSS rppd w=1u l=5u b=0
xrn VDD OUTP VSS rppd w=1u l=5u b=0

* clock pair, half width: the rail-to-rail input needs no gain and the smaller drains couple less when off
xm0p OUTN I0P S0 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xm0n OUTP I0N S0 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* ring pair, as in the unit for the same gain
xm1p OUTN I1P S1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xm1n OUTP I1N S1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u

* cross-coupled copies with floating sources
* A deselected pair has a floating source and sits at threshold, so its gates still couple into the
* outputs through the channel. These copies never conduct and cancel that coupling differentially.
xn0p OUTP I0P F0 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xn0n OUTN I0N F0 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xn1p OUTP I1P F1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xn1n OUTN I1N F1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u

* tail steering, wide so the on switch drops little of the tail headroom
xms0 S0 SELN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xms1 S1 SEL TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u

* tail, the unit's 250 uA
xmt TAIL VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* select inverter, minimum size
xmip SELN SEL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin SELN SEL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wiring, estimated
xcwp OUTP VSS cparasitic c=3f
xcwn OUTN VSS cparasitic c=3f
.ends jwl_tmux
