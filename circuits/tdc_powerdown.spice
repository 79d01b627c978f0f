* power-down switches: front-end reset and the switched cascode gate of the sources
.subckt tdc_powerdown PD VBC VBCS PDO VDDA VDDD VSS

* front-end reset
* PD holds every front-end flip-flop reset, so C1 and C2 stay in reset and the
* comparator clocks stop.
xbuf   PDO PD VDDD VSS sg13g2_buf_2

* switched cascode gate
* VBCS follows VBC through a transmission gate while awake and is pulled to
* VDDA in power-down, which cuts I1 and the I2 base at their cascodes.
xpda   pda PD VDDA VSS sg13g2_buf_1
xpdb   pdb pda VDDA VSS sg13g2_inv_1
xpassn VBCS pdb VBC VSS sg13_lv_nmos w=1u l=0.13u
xpassp VBCS pda VBC VDDA sg13_lv_pmos w=1u l=0.13u
xcut   VBCS pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* charge balance of vbc
* The cascode gates bring their charge from VDDA to VBC on wake-up, which lifted
* VBC by 29 mV, and its 0.5 uA diode takes microseconds to restore it. This
* gate gives up its channel on the same edge, sized by simulation at tt.
xbalc  pda VBC pda VDDA sg13_lv_pmos w=71u l=0.5u ng=71

.ends tdc_powerdown
