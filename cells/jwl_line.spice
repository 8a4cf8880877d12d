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

* the input, d0, t1 and t2 carry the same interpolator-input load as a and b: two
* 17-finger pairs, biased so that their miller capacitance matches the active ones.
* on the input it holds the mux output to the line's own amplitude, which a and b
* would otherwise still approach at 1.1 GHz
xli INP INN INP INN LIP LIN VBN VDD VSS jwl_pi17
xl0 D0P D0N D0P D0N L0P L0N VBN VDD VSS jwl_pi17
xl1 T1P T1N T1P T1N L1P L1N VBN VDD VSS jwl_pi17
xl2 T2P T2N T2P T2N L2P L2N VBN VDD VSS jwl_pi17

* tap wiring from the drawn core's extraction: to ground, and between the two
* halves of each tap, which loads the unit twice
xcwip INP VSS cparasitic c=20f
xcwin INN VSS cparasitic c=20f
xcci INP INN cparasitic c=10f
xcw0p D0P VSS cparasitic c=20f
xcw0n D0N VSS cparasitic c=20f
xcc0 D0P D0N cparasitic c=10f
xcw1p T1P VSS cparasitic c=20f
xcw1n T1N VSS cparasitic c=20f
xcc1 T1P T1N cparasitic c=10f
xcw2p T2P VSS cparasitic c=20f
xcw2n T2N VSS cparasitic c=20f
xcc2 T2P T2N cparasitic c=10f

* a and b also run to both quadrature stages
xcwap AP VSS cparasitic c=30f
xcwan AN VSS cparasitic c=30f
xcca AP AN cparasitic c=8f
xcwbp BP VSS cparasitic c=30f
xcwbn BN VSS cparasitic c=30f
xccb BP BN cparasitic c=8f
.ends jwl_line
