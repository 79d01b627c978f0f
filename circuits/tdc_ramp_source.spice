* ramp current i2 = u (208 + code), base plus m-2m trim ladder
.subckt tdc_ramp_source VBP VBC VBCS PD RAMP RAMPB T0 T1 T2 T3 T4 T5 OUT VDD VSS

* base, 13 units of the 0.3/8 source finger (208 u)
xmb    sb VBP VDD VDD sg13_lv_pmos w=3.9u l=8u ng=13
xmbc   sum VBCS sb VDD sg13_lv_pmos w=6.5u l=0.5u ng=13

* ladder feed, 4 units (64 u)
* No cascode here: the ladder's own gate bias holds its top node, so the feed's vds
* follows vbc and not the supply. With a cascode on vbc the feed, the ladder's span
* and the lsb legs did not fit under 1.08 V at ff and 85 C with c2 at 0.34 V, and the
* lsb legs sat 0.12 V short of saturation there.
xmt    n5 VBP VDD VDD sg13_lv_pmos w=1.2u l=8u ng=4

* ladder gate bias, one nmos vgs below vbc
* This lifts every ladder node by 0.22 V at ff, 1.08 V and 85 C and by 0.015 V at
* ss, 1.08 V and -40 C, where the nodes already sit high.
xgs    nsk VBP VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
xgnd   nsk nsk VSS VSS sg13_lv_nmos w=0.5u l=4u
xgns   lg nsk VSS VSS sg13_lv_nmos w=0.5u l=4u
xgf    VDD VBC lg VSS sg13_lv_nmos w=1u l=2u

* m-2m ladder, halves the current at every node
* unit 4/16: with 4/8 the msb step at ss_cold reached 0.60 % in one of 16
* mismatch samples against the 0.6 % limit.
xl5    o5 lg n5 VDD sg13_lv_pmos w=4u l=16u
xs54   n4 lg n5 VDD sg13_lv_pmos w=8u l=16u ng=2
xl4    o4 lg n4 VDD sg13_lv_pmos w=4u l=16u
xs43   n3 lg n4 VDD sg13_lv_pmos w=8u l=16u ng=2
xl3    o3 lg n3 VDD sg13_lv_pmos w=4u l=16u
xs32   n2 lg n3 VDD sg13_lv_pmos w=8u l=16u ng=2
xl2    o2 lg n2 VDD sg13_lv_pmos w=4u l=16u
xs21   n1 lg n2 VDD sg13_lv_pmos w=8u l=16u ng=2
xl1    o1 lg n1 VDD sg13_lv_pmos w=4u l=16u
xs10   n0 lg n1 VDD sg13_lv_pmos w=8u l=16u ng=2
xl0    o0 lg n0 VDD sg13_lv_pmos w=4u l=16u
xlt    VSS lg n0 VDD sg13_lv_pmos w=4u l=16u

* trim bits, gated off in power-down
* Every ladder output goes to vss while PD is high, and the feed and the ladder's
* gate bias keep running. A cut ladder discharges for as long as the power-down
* lasts, and its 0.68 uA then needs microseconds to restore the top node.
xipd   pdb PD VDD VSS sg13g2_inv_1
xn5    off5 T5 pdb VDD VSS sg13g2_nand2_1
xn4    off4 T4 pdb VDD VSS sg13g2_nand2_1
xn3    off3 T3 pdb VDD VSS sg13g2_nand2_1
xn2    off2 T2 pdb VDD VSS sg13g2_nand2_1
xn1    off1 T1 pdb VDD VSS sg13g2_nand2_1
xn0    off0 T0 pdb VDD VSS sg13g2_nand2_1
xi5    on5 off5 VDD VSS sg13g2_inv_1
xi4    on4 off4 VDD VSS sg13g2_inv_1
xi3    on3 off3 VDD VSS sg13g2_inv_1
xi2    on2 off2 VDD VSS sg13g2_inv_1
xi1    on1 off1 VDD VSS sg13g2_inv_1
xi0    on0 off0 VDD VSS sg13g2_inv_1

* bit steering, static, min-size nmos
xb5s   sum on5 o5 VSS sg13_lv_nmos w=0.3u l=0.13u
xb5d   VSS off5 o5 VSS sg13_lv_nmos w=0.3u l=0.13u
xb4s   sum on4 o4 VSS sg13_lv_nmos w=0.3u l=0.13u
xb4d   VSS off4 o4 VSS sg13_lv_nmos w=0.3u l=0.13u
xb3s   sum on3 o3 VSS sg13_lv_nmos w=0.3u l=0.13u
xb3d   VSS off3 o3 VSS sg13_lv_nmos w=0.3u l=0.13u
xb2s   sum on2 o2 VSS sg13_lv_nmos w=0.3u l=0.13u
xb2d   VSS off2 o2 VSS sg13_lv_nmos w=0.3u l=0.13u
xb1s   sum on1 o1 VSS sg13_lv_nmos w=0.3u l=0.13u
xb1d   VSS off1 o1 VSS sg13_lv_nmos w=0.3u l=0.13u
xb0s   sum on0 o0 VSS sg13_lv_nmos w=0.3u l=0.13u
xb0d   VSS off0 o0 VSS sg13_lv_nmos w=0.3u l=0.13u

* ramp steering into c2 or vss
* The idle current, the off bits and the terminator run straight to vss, where
* c2 starts every ramp. A dump held above it put the ladder in triode while
* idle, and at ss_cold the ladder then took 1 us to give back its channel
* charge, so the first ramp after a long idle ran 40 % fast.
xmso   OUT RAMP sum VSS sg13_lv_nmos w=2u l=0.13u
xmsd   VSS RAMPB sum VSS sg13_lv_nmos w=0.5u l=0.13u

.ends tdc_ramp_source
