* start or stop interpolator: i1 source, steering, resets, c1 and c2
.subckt tdc_interpolator VBP VBC CHG CHGB RST1 RST2 C1 C2 VDD VSS

* i1 = 14.9 uA, 118 units of the 0.3/8 source finger, 8 times i2 at code 28
xmi1   si1 VBP VDD VDD sg13_lv_pmos w=35.4u l=8u ng=118
* cascode at the source's current density, vdsat 0.10 to 0.14 V
xmi1c  xi1 VBC si1 VDD sg13_lv_pmos w=59u l=0.5u ng=118

* steering pair, pmos in saturation with their gates on vss when on, so the
* steered node sits one vsg above vss whichever side conducts, and c1 takes
* all of i1 with no share into that node's capacitance as c1 rises. An nmos
* pair in triode let the node follow c1 with a drop that grew from 15 to 49 mV
* over a residue at 1.08 V and -40 C, which took 0.8 % of i1.
xmsc   C1 CHGB xi1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmsd   dump CHG xi1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
* dump load, an nmos in triode, holds the dump switch's drain a little above
* vss, inside c1's range (0.13 to 0.23 V over the corners and ff, 1.08 V and
* 85 C); a poly resistor here stopped transients with timestep too small
xmdump dump VDD VSS VSS sg13_lv_nmos w=1u l=2.5u

* Thick-oxide resets, because a thin-oxide switch leaks about 7 nA/um at
* ff_hot, 1.32 V and 85 C, and c1's whole budget is 0.2 nA. These leak about
* 7 pA/um there and settle c1 in about 4 ns and c2 in about 8 ns at ss_cold.
xmr1   C1 RST1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xmr2   C2 RST2 VSS VSS sg13_hv_nmos w=8u l=0.45u

* c1 = 4 units, c2 = 33 units of 326 fF cap_cmim, bottom plates on vss
* The 33rd unit on c2 stands for eight times the wiring and device capacitance
* that c1 carries beyond c2's own share. Without it k read 62.3 at code 28, 2.7 %
* below (c2/c1) (i1/i2) with the units alone.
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
xc2u33 C2 VSS cap_cmim w=14.7u l=14.7u

.ends tdc_interpolator
