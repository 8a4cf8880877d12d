* jwl_tap
.subckt jwl_tap INP INN VSS

* gates in inversion over sources and drains on vss, so the tap sees a load without a tail current.
* 76 fingers a side of the interpolator pairs' size, with the tap wiring, give the unit delay that
* the active quadrature-stage load and the longer wiring of a and b give (top bench, tt, 1.0 GHz).
* rows of 19 fit the unit pitch
xmp1 VSS INP VSS VSS sg13_lv_nmos w=5.7u l=0.13u ng=19 as=1.128p ad=1.128p ps=13.52u pd=13.52u
xmn1 VSS INN VSS VSS sg13_lv_nmos w=5.7u l=0.13u ng=19 as=1.128p ad=1.128p ps=13.52u pd=13.52u
xmn2 VSS INN VSS VSS sg13_lv_nmos w=5.7u l=0.13u ng=19 as=1.128p ad=1.128p ps=13.52u pd=13.52u
xmp2 VSS INP VSS VSS sg13_lv_nmos w=5.7u l=0.13u ng=19 as=1.128p ad=1.128p ps=13.52u pd=13.52u
xmp3 VSS INP VSS VSS sg13_lv_nmos w=5.7u l=0.13u ng=19 as=1.128p ad=1.128p ps=13.52u pd=13.52u
xmn3 VSS INN VSS VSS sg13_lv_nmos w=5.7u l=0.13u ng=19 as=1.128p ad=1.128p ps=13.52u pd=13.52u
xmn4 VSS INN VSS VSS sg13_lv_nmos w=5.7u l=0.13u ng=19 as=1.128p ad=1.128p ps=13.52u pd=13.52u
xmp4 VSS INP VSS VSS sg13_lv_nmos w=5.7u l=0.13u ng=19 as=1.128p ad=1.128p ps=13.52u pd=13.52u
.ends jwl_tap
