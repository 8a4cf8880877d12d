* jwl_c2c
.subckt jwl_c2c INP INN OUT VDD VSS

* input pair, short for speed at the cost of offset
xmi1 X INP S VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmi2 Y INN S VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* mirror load
xml1 X X VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml2 Y X VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail biased from the mirror node, about 60 uA. X low turns the tail off and X high
* pulls X down through the pair, so the only stable point is the biased one.
xmt S X VSS VSS sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* first inverter, nmos-heavy to put its threshold near the mirror level
xm1n Z Y VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm1p Z Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output driver for one flip-flop clock pin and 20 fF
xm2n OUT Z VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm2p OUT Z VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
.ends jwl_c2c
