* start or stop interpolator: i1 source, steering, resets, c1 and c2
.subckt tdc_interpolator VBP VBC CHG CHGB RST1 RST2 C1 C2 VDD VSS

* i1 = 16.1 uA, 127 units of the 0.3/8 source finger at 126.6 nA
* The 127th fills the odd slot of the shared i1 and i2 source row. As a dummy
* with its drain on vdd it sat at vds = 0 with its gate on vbp, and runs
* stopped there with timestep too small.
xmi1   si1 VBP VDD VDD sg13_lv_pmos w=38.1u l=8u ng=127
* cascode at the source's current density, vdsat near 0.1 V
xmi1c  xi1 VBC si1 VDD sg13_lv_pmos w=63u l=0.5u ng=126

* steering pair, pmos in saturation with their gates on vss when on, so the
* steered node sits one vsg above vss whichever side conducts, and c1 takes
* all of i1 with no share into that node's capacitance as c1 rises. An nmos
* pair in triode let the node follow c1 with a drop that grew from 15 to 49 mV
* over a residue at 1.08 V and -40 C, which took 0.8 % of i1.
xmsc   C1 CHGB xi1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmsd   dump CHG xi1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
* dump load, an nmos in triode, holds the dump switch's drain a little above
* vss, inside c1's range (0.10 to 0.31 V over the corners at the earlier
* 21.4 uA, not measured again); a poly resistor here stopped transients with
* timestep too small
xmdump dump VDD VSS VSS sg13_lv_nmos w=1u l=2.5u

* Thick-oxide resets, because a thin-oxide switch leaks about 7 nA/um at
* ff_hot, 1.32 V and 85 C, and c1's whole budget is 0.2 nA. These leak about
* 7 pA/um there and settle c1 in about 4 ns and c2 in about 8 ns at ss_cold.
xmr1   C1 RST1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xmr2   C2 RST2 VSS VSS sg13_hv_nmos w=8u l=0.45u

* c1 = 4 units, c2 = 32 units of 326 fF cap_cmim, bottom plates on vss
xc1a   C1 VSS cap_cmim w=14.7u l=14.7u
xc1b   C1 VSS cap_cmim w=14.7u l=14.7u
xc1c   C1 VSS cap_cmim w=14.7u l=14.7u
xc1d   C1 VSS cap_cmim w=14.7u l=14.7u
xc2u01 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u02 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u03 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u04 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u05 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u06 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u07 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u08 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u09 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u10 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u11 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u12 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u13 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u14 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u15 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u16 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u17 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u18 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u19 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u20 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u21 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u22 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u23 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u24 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u25 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u26 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u27 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u28 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u29 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u30 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u31 C2 VSS cap_cmim w=14.7u l=14.7u
xc2u32 C2 VSS cap_cmim w=14.7u l=14.7u

.ends tdc_interpolator
