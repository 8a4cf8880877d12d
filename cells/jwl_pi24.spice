* jwl_pi24
.subckt jwl_pi24 AP AN BP BN OUTP OUTN VBN VDD VSS

* loads, shared by both pairs, about 1 kohm; 2 um wide, because their mismatch times
* the 0.37 V dc drop is the largest offset at the converter
xrp VDD OUTN VSS rppd w=2u l=7.4u b=0
xrn VDD OUTP VSS rppd w=2u l=7.4u b=0

* pair a, 24 positions of 0.6 um by 0.26 um
xma1 OUTN AP TA VSS sg13_lv_nmos w=14.4u l=0.26u ng=24 as=2.916p ad=2.736p ps=25.32u pd=23.52u
xma2 OUTP AN TA VSS sg13_lv_nmos w=14.4u l=0.26u ng=24 as=2.916p ad=2.736p ps=25.32u pd=23.52u
xmta TA VBN VSS VSS sg13_lv_nmos w=33.6u l=1u ng=24 as=6.804p ad=6.384p ps=46.12u pd=42.72u

* ten unused positions: off fingers, so that each output carries 34 drain fingers
xmdp OUTP VSS VSS VSS sg13_lv_nmos w=6u l=0.26u ng=10 as=1.32p ad=1.14p ps=11.6u pd=9.8u
xmdn OUTN VSS VSS VSS sg13_lv_nmos w=6u l=0.26u ng=10 as=1.32p ad=1.14p ps=11.6u pd=9.8u

* their current, five positions straight from each output, so that the common mode
* matches the other cells and the split does not depend on a pair's offset
xmsp OUTP VBN VSS VSS sg13_lv_nmos w=7u l=1u ng=10 as=1.54p ad=1.33p ps=12.8u pd=10.8u
xmsn OUTN VBN VSS VSS sg13_lv_nmos w=7u l=1u ng=10 as=1.54p ad=1.33p ps=12.8u pd=10.8u

* wiring to the converter pair, estimated
xcwp OUTP VSS cparasitic c=5f
xcwn OUTN VSS cparasitic c=5f
.ends jwl_pi24
