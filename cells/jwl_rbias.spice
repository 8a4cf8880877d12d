* jwl_rbias
.subckt jwl_rbias IREF BTRIM0 BTRIM1 BTRIM2 VBN VBNR VDD VSS

* reference string, unit load geometry so the ratio to the replica load holds at every corner
* base 0.8 of five loads, then seven steps of 0.05 (four loads in parallel each)
xrb1 VDD RB1 VSS rppd w=1u l=5u b=0
xrb2 RB1 RB2 VSS rppd w=1u l=5u b=0
xrb3 RB2 RB3 VSS rppd w=1u l=5u b=0
xrb4 RB3 TAP0 VSS rppd w=1u l=5u b=0
xr1a TAP0 TAP1 VSS rppd w=1u l=5u b=0
xr1b TAP0 TAP1 VSS rppd w=1u l=5u b=0
xr1c TAP0 TAP1 VSS rppd w=1u l=5u b=0
xr1d TAP0 TAP1 VSS rppd w=1u l=5u b=0
xr2a TAP1 TAP2 VSS rppd w=1u l=5u b=0
xr2b TAP1 TAP2 VSS rppd w=1u l=5u b=0
xr2c TAP1 TAP2 VSS rppd w=1u l=5u b=0
xr2d TAP1 TAP2 VSS rppd w=1u l=5u b=0
xr3a TAP2 TAP3 VSS rppd w=1u l=5u b=0
xr3b TAP2 TAP3 VSS rppd w=1u l=5u b=0
xr3c TAP2 TAP3 VSS rppd w=1u l=5u b=0
xr3d TAP2 TAP3 VSS rppd w=1u l=5u b=0
xr4a TAP3 TAP4 VSS rppd w=1u l=5u b=0
xr4b TAP3 TAP4 VSS rppd w=1u l=5u b=0
xr4c TAP3 TAP4 VSS rppd w=1u l=5u b=0
xr4d TAP3 TAP4 VSS rppd w=1u l=5u b=0
xr5a TAP4 TAP5 VSS rppd w=1u l=5u b=0
xr5b TAP4 TAP5 VSS rppd w=1u l=5u b=0
xr5c TAP4 TAP5 VSS rppd w=1u l=5u b=0
xr5d TAP4 TAP5 VSS rppd w=1u l=5u b=0
xr6a TAP5 TAP6 VSS rppd w=1u l=5u b=0
xr6b TAP5 TAP6 VSS rppd w=1u l=5u b=0
xr6c TAP5 TAP6 VSS rppd w=1u l=5u b=0
xr6d TAP5 TAP6 VSS rppd w=1u l=5u b=0
xr7a TAP6 IREF VSS rppd w=1u l=5u b=0
xr7b TAP6 IREF VSS rppd w=1u l=5u b=0
xr7c TAP6 IREF VSS rppd w=1u l=5u b=0
xr7d TAP6 IREF VSS rppd w=1u l=5u b=0

* trim inverters, minimum size
xi0p B0N BTRIM0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi0n B0N BTRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1p B1N BTRIM1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi1n B1N BTRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2p B2N BTRIM2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2n B2N BTRIM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tap selection tree
* pmos only: every tap sits within 0.4 V of VDD and the tree drives one gate, so on-resistance is harmless
xs0a TAP0 BTRIM0 SEL01 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0b TAP1 B0N SEL01 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0c TAP2 BTRIM0 SEL23 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0d TAP3 B0N SEL23 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0e TAP4 BTRIM0 SEL45 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0f TAP5 B0N SEL45 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0g TAP6 BTRIM0 SEL67 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0h IREF B0N SEL67 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1a SEL01 BTRIM1 SEL03 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1b SEL23 B1N SEL03 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1c SEL45 BTRIM1 SEL47 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1d SEL67 B1N SEL47 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2a SEL03 BTRIM2 REF VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2b SEL47 B2N REF VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica half-unit, devices identical to the unit's
* The tail gate has its own port VBNR, tied to VBN one level up, so that the loop bench
* can break the loop at a node that only a gate loads.
xrl VDD RD VSS rppd w=1u l=5u b=0
xmr RD VDD RT VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xmrt RT VBNR VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xcwr RD VSS cparasitic c=3f

* symmetrical ota
* The output comes from mirrors, because VBN (0.5 V at ff_cold) sits below the input pair's sources.
* input pair long for offset, pmos mirrors wide for a low gate drop so the pair stays saturated
xm1 PA RD OTS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm2 PB REF OTS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm3 PA PA VDD VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xm4 VBN PA VDD VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xm5 PB PB VDD VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xm6 NB PB VDD VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xm7 NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 VBN NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ota tail, 12 to 31 uA over the corners
* a resistor rather than a mirror from VBN: the loop then has no zero-current state and needs no start-up device
xrt1 OTS OTM VSS rppd w=1u l=40u b=0
xrt2 OTM VSS VSS rppd w=1u l=40u b=0

* dominant pole, about 1.35 pF beside the tail gates
xcd VBN VSS cap_cmim w=30u l=30u
.ends jwl_rbias
