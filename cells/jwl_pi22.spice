* jwl_pi22
.subckt jwl_pi22 AP AN BP BN OUTP OUTN VBN VDD VSS

* loads, shared by both pairs, about 1 kohm; 2 um wide, because their mismatch times
* the 0.37 V dc drop is the largest offset at the converter
xrp VDD OUTN VSS rppd w=2u l=7.4u b=0
xrn VDD OUTP VSS rppd w=2u l=7.4u b=0

* pair a, 22 positions of 0.6 um by 0.26 um
xma1 OUTN AP TA VSS sg13_lv_nmos w=13.2u l=0.26u ng=22 as=2.688p ad=2.508p ps=23.36u pd=21.56u
xma2 OUTP AN TA VSS sg13_lv_nmos w=13.2u l=0.26u ng=22 as=2.688p ad=2.508p ps=23.36u pd=21.56u
xmta TA VBN VSS VSS sg13_lv_nmos w=30.8u l=1u ng=22 as=6.272p ad=5.852p ps=42.56u pd=39.16u

* pair b, 9 positions; 22:9 sets 22.25 deg at an amplitude of 23.8 positions
xmb1 OUTN BP TB VSS sg13_lv_nmos w=5.4u l=0.26u ng=9 as=1.116p ad=1.116p ps=9.72u pd=9.72u
xmb2 OUTP BN TB VSS sg13_lv_nmos w=5.4u l=0.26u ng=9 as=1.116p ad=1.116p ps=9.72u pd=9.72u
xmtb TB VBN VSS VSS sg13_lv_nmos w=12.6u l=1u ng=9 as=2.604p ad=2.604p ps=17.72u pd=17.72u

* three unused positions: off fingers for the drain load
xmdp OUTP VSS VSS VSS sg13_lv_nmos w=1.8u l=0.26u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u
xmdn OUTN VSS VSS VSS sg13_lv_nmos w=1.8u l=0.26u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u

* their current, one and a half positions from each output; the other seven
* half-position fingers are off, so each output carries ten as in every cell
xmsp OUTP VBN VSS VSS sg13_lv_nmos w=2.1u l=1u ng=3 as=0.504p ad=0.504p ps=4.24u pd=4.24u
xmsn OUTN VBN VSS VSS sg13_lv_nmos w=2.1u l=1u ng=3 as=0.504p ad=0.504p ps=4.24u pd=4.24u
xmop OUTP VSS VSS VSS sg13_lv_nmos w=4.9u l=1u ng=7 as=1.036p ad=1.036p ps=8.56u pd=8.56u
xmon OUTN VSS VSS VSS sg13_lv_nmos w=4.9u l=1u ng=7 as=1.036p ad=1.036p ps=8.56u pd=8.56u

* wiring to the converter pair, estimated
xcwp OUTP VSS cparasitic c=5f
xcwn OUTN VSS cparasitic c=5f
.ends jwl_pi22
