* analog core: bias, power-down and both channels
.include tdc_bias.spice
.include tdc_powerdown.spice
.include tdc_channel.spice

.subckt tdc_core START STOP CLK GCLK IBIAS PD ARM_START ARM_STOP CALGO SYNC_START SYNC_STOP CLR_START CLR_STOP
+ TS0 TS1 TS2 TS3 TS4 TS5 TP0 TP1 TP2 TP3 TP4 TP5 BEG_START BEG_STOP CMP_START CMP_STOP VDDA VDDD VSS

* the reference pin is the sources' gate line
xbias  IBIAS vbc VDDA VSS tdc_bias
xpd    PD vbc vbcs pdo VDDA VDDD VSS tdc_powerdown

* clock gate for the logic and both front ends
* The logic launches SYNC and CALGO on GCLK and the front ends capture them on
* the next GCLK edge, so both take the gated clock. A gate ahead of the front
* ends alone let SYNC race the end flip-flop.
xawake awake PD VDDD VSS sg13g2_inv_1
xcg    GCLK CLK awake VDDD VSS sg13g2_lgcp_1

* charge balance of vbp
* A source cut at its cascode sits in triode with its whole channel, and gives
* a third of that charge back through its gate on wake-up, which pulled VBP
* 63 mV low for about 0.7 us. This gate gains a whole channel on the same edge,
* about one unit of the 0.3/8 source finger for three cut units (262: I1 and the
* I2 base of both channels), trimmed at tt.
xawa   awake_a PD VDDA VSS sg13g2_inv_1
xbalp  awake_a IBIAS awake_a VDDA sg13_lv_pmos w=26.7u l=8u ng=89

xstart START GCLK ARM_START CALGO SYNC_START CLR_START pdo TS0 TS1 TS2 TS3 TS4 TS5 IBIAS vbc vbcs BEG_START CMP_START
+ VDDA VDDD VSS tdc_channel
xstop  STOP GCLK ARM_STOP CALGO SYNC_STOP CLR_STOP pdo TP0 TP1 TP2 TP3 TP4 TP5 IBIAS vbc vbcs BEG_STOP CMP_STOP
+ VDDA VDDD VSS tdc_channel

* estimated wire loads of the shared nets
cwvbp  IBIAS VSS 60f
cwvbc  vbc VSS 40f
cwpdo  pdo VSS 20f
cwclk  GCLK VSS 30f

.ends tdc_core
