* low-voltage cascode mirror from the 10 uA reference, drawn from its pin at vbp
.subckt tdc_bias VBP VBC VDD VSS

* reference diode, 59 units of 169.5 nA (unit 0.3/8, gm/Id about 6.6)
xmref  nref VBP VDD VDD sg13_lv_pmos w=17.7u l=8u ng=59
* reference cascode, gate at vbc so the diode sees the sources' vds
xmrefc VBP VBC nref VDD sg13_lv_pmos w=29.5u l=0.5u ng=59

* vbc branch, 2.5 uA mirrored from vbp and folded through an nmos mirror
xmvb   nvb VBP VDD VDD sg13_lv_pmos w=4.5u l=8u ng=15
xmnd   nvb nvb VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xmns   VBC nvb VSS VSS sg13_lv_nmos w=2u l=4u ng=2
* vbc diode at twice the source density, so vbc sits one source vdsat plus a cascode vgs below the rail
xmcd   VBC VBC VDD VDD sg13_lv_pmos w=2.4u l=8u ng=8

* vbc decoupling, about 6 pF of pmos gate to vdd
* Each channel's i1 cascode couples its drain's 0.35 V swing into vbc. Without
* this vbc rose 28 mV during a two-period residue, which lowered i1 as the
* residue went on and moved the other channel's ramp current with it.
xdvbc  VDD VBC VDD VDD sg13_lv_pmos w=50u l=10u ng=5

.ends tdc_bias
