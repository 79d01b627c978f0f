* cascode gate switch for power-down
.subckt tdc_powerdown PD VBC VBCS VDD VSS

xinv   PDB PD VDD VSS sg13g2_inv_1

* pass gate vbc to vbcs; vbc sits near 0.45 V, so the nmos does most of the work
xmpn   VBC PDB VBCS VSS sg13_lv_nmos w=1u l=0.13u
xmpp   VBC PD VBCS VDD sg13_lv_pmos w=1u l=0.13u
* pull vbcs to the rail, which cuts every cascoded source
xmoff  VBCS PDB VDD VDD sg13_lv_pmos w=1u l=0.13u

.ends tdc_powerdown
