* jwl_line
.subckt jwl_line INP INN AP AN BP BN DP DN VBN VDD VSS

* d0 ahead of buf, so that buf is driven and loaded exactly as u3 is and b
* is a delayed copy of a; the mux output stage carries a second pair.
* three units from a to b, because a drawn unit with its tap wiring gives
* about 38 deg at 1 GHz
xd0 INP INN D0P D0N VBN VDD VSS jwl_cml_unit
xbuf D0P D0N AP AN VBN VDD VSS jwl_cml_unit
xu1 AP AN T1P T1N VBN VDD VSS jwl_cml_unit
xu2 T1P T1N T2P T2N VBN VDD VSS jwl_cml_unit
xu3 T2P T2N BP BN VBN VDD VSS jwl_cml_unit
xd1 BP BN DP DN VBN VDD VSS jwl_cml_unit

* the input, d0, t1 and t2 carry a load like that of the quadrature stages on a and b.
* on the input it holds the mux output to the line's own amplitude, which a and b
* would otherwise still approach at 1.1 GHz
xli INP INN VSS jwl_tap
xl0 D0P D0N VSS jwl_tap
xl1 T1P T1N VSS jwl_tap
xl2 T2P T2N VSS jwl_tap

* tap wiring from the drawn core's extraction: to ground, and between the two
* halves of each tap, which loads the unit twice
xcwip INP VSS cparasitic c=17f
xcwin INN VSS cparasitic c=17f
xcci INP INN cparasitic c=5f
xcw0p D0P VSS cparasitic c=22f
xcw0n D0N VSS cparasitic c=22f
xcc0 D0P D0N cparasitic c=4f
xcw1p T1P VSS cparasitic c=22f
xcw1n T1N VSS cparasitic c=22f
xcc1 T1P T1N cparasitic c=4f
xcw2p T2P VSS cparasitic c=22f
xcw2n T2N VSS cparasitic c=22f
xcc2 T2P T2N cparasitic c=4f

* a and b also run to both quadrature stages
xcwap AP VSS cparasitic c=35f
xcwan AN VSS cparasitic c=35f
xcca AP AN cparasitic c=10f
xcwbp BP VSS cparasitic c=35f
xcwbn BN VSS cparasitic c=35f
xccb BP BN cparasitic c=10f
.ends jwl_line
