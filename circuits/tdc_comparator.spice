* pmos-input strongarm comparator with its output latch
.subckt tdc_comparator INP INN CK RN OUT VDD VSS

* evaluates while CK is high
xclock CKB CK VDD VSS sg13g2_inv_1
xtail X CKB VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1

* input pair, 5 um2 a side: 1.4 mV of offset at one sigma, 4.2 mV at three
xinp P INP X VDD sg13_lv_pmos w=20u l=0.25u ng=8
xinn Q INN X VDD sg13_lv_pmos w=20u l=0.25u ng=8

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
