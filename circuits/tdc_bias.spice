* low-voltage cascode mirror from the 10 uA reference, drawn from its pin at vbp
.subckt tdc_bias VBP VBC VDD VSS

* reference diode, 79 units of 126.6 nA (unit 0.3/8)
* The unit sets c1's swing, i1 2T / c1 = 0.22 V at the longest calibration
* residue with i1 = 118 units = 14.9 uA. With 59 units (169.5 nA, i1 = 20 uA
* and 0.29 V on c1) the i1 cascode had no headroom at ss, 1.08 V and 85 C, and
* the trimmed stretch factor there fell 0.36 %.
xmref  nref VBP VDD VDD sg13_lv_pmos w=23.7u l=8u ng=79
* reference cascode, gate at vbc so the diode sees the sources' vds
xmrefc VBP VBC nref VDD sg13_lv_pmos w=39.5u l=0.5u ng=79

* vbc branch, 0.5 uA mirrored from vbp and folded through an nmos mirror
* 4 units a leg: with 15 (1.9 uA) the two legs took 3.8 uA of the power-down
* current, which is held to 15 uA with the 10 uA reference in it.
xmvb   nvb VBP VDD VDD sg13_lv_pmos w=1.2u l=8u ng=4
xmnd   nvb nvb VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xmns   VBC nvb VSS VSS sg13_lv_nmos w=2u l=4u ng=2
* vbc diode, so vbc sits one source vdsat plus a cascode vgs below the rail
* Two fingers of 0.345/8 put vbc within 1 mV of the 15-unit branch's level at
* tt and at ff, 1.08 V and 85 C (0.505 and 0.451 V), where the sources' headroom
* was sized, and within 7 mV at the other extremes (.op of tdc_core).
xmcd   VBC VBC VDD VDD sg13_lv_pmos w=0.69u l=8u ng=2

* vbc decoupling, about 6 pF of pmos gate to vdd
* Each channel's i1 cascode couples its drain's 0.35 V swing into vbc. Without
* this vbc rose 28 mV during a two-period residue, which lowered i1 as the
* residue went on and moved the other channel's ramp current with it. This was
* measured with the earlier nmos steering pair, whose cascode drain followed c1.
xdvbc  VDD VBC VDD VDD sg13_lv_pmos w=50u l=10u ng=5

.ends tdc_bias
