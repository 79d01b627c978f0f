* pmos-input strongarm comparator with its output latch
.subckt tdc_comparator INP INN CK RN PD VBP OUT VDD VSS

* evaluates while CK is high
xclock CKB CK VDD VSS sg13g2_inv_1
xtail X CKB VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1

* input pair, 2.5 um2 a side: about 2 mV of offset at one sigma, which the
* calibration's offset absorbs. The gates hold c1, and with 5 um2 a side their
* current and charge moved c1 by 0.3 to 0.5 mV during a held ramp, by a
* different amount at each supply and temperature (worst drift at tt 0.35 %
* against 0.14 %).
xinp P INP X VDD sg13_lv_pmos w=10u l=0.25u ng=4
xinn Q INN X VDD sg13_lv_pmos w=10u l=0.25u ng=4

* regenerative latch, small so it settles well inside half a period
xlatchp ON OP P VDD sg13_lv_pmos w=1u l=0.3u ng=1
xlatchq OP ON Q VDD sg13_lv_pmos w=1u l=0.3u ng=1
xlatchn ON OP VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1
xlatchm OP ON VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1

* reset of every inner node while CK is low
xresetp P CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xresetq Q CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xreseton ON CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xresetop OP CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* x to vss as well, so the input pair starts every evaluation from one state.
* Left floating, x sat one vsg above the lower input and carried the c2 ramp
* into c1 through the pair's gates: c1 moved by up to 1.3 mV while it held,
* by a different amount at each supply and temperature.
xresetx X CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* About 25 fF on P and Q lengthens the integration, which lowers the
* input-referred noise at the cost of a slower decision.
xcp VDD P VDD VDD sg13_lv_pmos w=3u l=1u ng=1
xcq VDD Q VDD VDD sg13_lv_pmos w=3u l=1u ng=1

* set-reset latch holds the first decision until RN falls at the end of the ramp
xsetgate SN OP RN VDD VSS sg13g2_nand2_1
xresetgate RB ON RN VDD VSS sg13g2_nand2_1
xhigh OUT SN OUTB VDD VSS sg13g2_nand2_1
xlow OUTB RB OUT RN VDD VSS sg13g2_nand3_1

.ends tdc_comparator
