* tdc_comparator

.subckt tdc_comparator INP INN CK RN OUT VDD VSS
xclock CKB CK VDD VSS sg13g2_inv_1
xtail X CKB VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1
xinp P INP X VDD sg13_lv_pmos w=20u l=0.25u ng=8
xinn Q INN X VDD sg13_lv_pmos w=20u l=0.25u ng=8
xlatchp ON OP P VDD sg13_lv_pmos w=1u l=0.3u ng=1
xlatchq OP ON Q VDD sg13_lv_pmos w=1u l=0.3u ng=1
xlatchn ON OP VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1
xlatchm OP ON VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1
xresetp P CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xresetq Q CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xreseton ON CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xresetop OP CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp VDD P VDD VDD sg13_lv_pmos w=3u l=1u ng=1
xcq VDD Q VDD VDD sg13_lv_pmos w=3u l=1u ng=1
xsetgate SN OP RN VDD VSS sg13g2_nand2_1
xresetgate RB ON RN VDD VSS sg13g2_nand2_1
xhigh OUT SN OUTB VDD VSS sg13g2_nand2_1
xlow OUTB RB OUT RN VDD VSS sg13g2_nand3_1
.ends
