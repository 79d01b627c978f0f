* ramp current i2 = u (208 + code), base plus m-2m trim ladder
.subckt tdc_ramp_source VBP VBC RAMP RAMPB T0 T1 T2 T3 T4 T5 OUT VDD VSS

* base, 13 units of the 0.3/8 source finger (208 u)
xmb    sb VBP VDD VDD sg13_lv_pmos w=3.9u l=8u ng=13
xmbc   sum VBC sb VDD sg13_lv_pmos w=6.5u l=0.5u ng=13

* ladder feed, 4 units (64 u)
xmt    st VBP VDD VDD sg13_lv_pmos w=1.2u l=8u ng=4
xmtc   n5 VBC st VDD sg13_lv_pmos w=2u l=0.5u ng=4

* m-2m ladder, gates on vss, halves the current at every node
* unit 4/16: with 4/8 the msb step at ss_cold reached 0.60 % in one of 16
* mismatch samples against the 0.6 % limit, and with two fingers of 4/8 the
* lsb legs' nodes sat so low that at ff, 1.08 V and 85 C those legs left
* saturation near the top of c2's range. The long unit doubles the area at
* twice the density, so every node sits higher.
xl5    o5 VSS n5 VDD sg13_lv_pmos w=4u l=16u
xs54   n4 VSS n5 VDD sg13_lv_pmos w=8u l=16u ng=2
xl4    o4 VSS n4 VDD sg13_lv_pmos w=4u l=16u
xs43   n3 VSS n4 VDD sg13_lv_pmos w=8u l=16u ng=2
xl3    o3 VSS n3 VDD sg13_lv_pmos w=4u l=16u
xs32   n2 VSS n3 VDD sg13_lv_pmos w=8u l=16u ng=2
xl2    o2 VSS n2 VDD sg13_lv_pmos w=4u l=16u
xs21   n1 VSS n2 VDD sg13_lv_pmos w=8u l=16u ng=2
xl1    o1 VSS n1 VDD sg13_lv_pmos w=4u l=16u
xs10   n0 VSS n1 VDD sg13_lv_pmos w=8u l=16u ng=2
xl0    o0 VSS n0 VDD sg13_lv_pmos w=4u l=16u
xlt    VSS VSS n0 VDD sg13_lv_pmos w=4u l=16u

* trim complements
xi5    t5b T5 VDD VSS sg13g2_inv_1
xi4    t4b T4 VDD VSS sg13g2_inv_1
xi3    t3b T3 VDD VSS sg13g2_inv_1
xi2    t2b T2 VDD VSS sg13g2_inv_1
xi1    t1b T1 VDD VSS sg13g2_inv_1
xi0    t0b T0 VDD VSS sg13g2_inv_1

* bit steering, static, min-size nmos
xb5s   sum T5 o5 VSS sg13_lv_nmos w=0.3u l=0.13u
xb5d   VSS t5b o5 VSS sg13_lv_nmos w=0.3u l=0.13u
xb4s   sum T4 o4 VSS sg13_lv_nmos w=0.3u l=0.13u
xb4d   VSS t4b o4 VSS sg13_lv_nmos w=0.3u l=0.13u
xb3s   sum T3 o3 VSS sg13_lv_nmos w=0.3u l=0.13u
xb3d   VSS t3b o3 VSS sg13_lv_nmos w=0.3u l=0.13u
xb2s   sum T2 o2 VSS sg13_lv_nmos w=0.3u l=0.13u
xb2d   VSS t2b o2 VSS sg13_lv_nmos w=0.3u l=0.13u
xb1s   sum T1 o1 VSS sg13_lv_nmos w=0.3u l=0.13u
xb1d   VSS t1b o1 VSS sg13_lv_nmos w=0.3u l=0.13u
xb0s   sum T0 o0 VSS sg13_lv_nmos w=0.3u l=0.13u
xb0d   VSS t0b o0 VSS sg13_lv_nmos w=0.3u l=0.13u

* ramp steering into c2 or vss
* The idle current, the off bits and the terminator run straight to vss, where
* c2 starts every ramp. A dump held above it put the ladder in triode while
* idle, and at ss_cold the ladder then took 1 us to give back its channel
* charge, so the first ramp after a long idle ran 40 % fast.
xmso   OUT RAMP sum VSS sg13_lv_nmos w=0.5u l=0.13u
xmsd   VSS RAMPB sum VSS sg13_lv_nmos w=0.5u l=0.13u

.ends tdc_ramp_source
