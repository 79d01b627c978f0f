* start or stop interpolator: i1 source, steering, resets, c1 and c2
.subckt tdc_interpolator VBP VBC CHG CHGB RST1 RST2 C1 C2 VDD VSS

* i1 = 21.4 uA, 126 units of the 0.3/8 source finger
* Set 7 % above the plan's 20 uA because the drawn channel's wiring adds about
* 8 % to C1 (45 fF on C1, 61 fF on the steered node), which lowered K at the
* default code from 61.3 to 57.7 at tt.
xmi1   si1 VBP VDD VDD sg13_lv_pmos w=37.8u l=8u ng=126
* cascode at the source's current density, vdsat near 0.1 V
xmi1c  xi1 VBC si1 VDD sg13_lv_pmos w=63u l=0.5u ng=126
* one more finger fills the odd slot of the shared i1 and i2 source row; drain on vdd
xmi1d  VDD VBP VDD VDD sg13_lv_pmos w=0.3u l=8u

* steering pair, make-before-break is not needed because the dump sits near c1's range
xmsc   C1 CHG xi1 VSS sg13_lv_nmos w=1u l=0.13u
xmsd   dump CHGB xi1 VSS sg13_lv_nmos w=1u l=0.13u
* dump load, an nmos in triode holds the idle cascode drain near 0.17 V
* (0.10 to 0.31 V over the corners); a poly resistor here stopped transients
* with timestep too small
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
