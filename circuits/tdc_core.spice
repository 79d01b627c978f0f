* analog core: bias, power-down and both channels
.include tdc_bias.spice
.include tdc_powerdown.spice
.include tdc_channel.spice

.subckt tdc_core START STOP CLK IBIAS PD ARM_START ARM_STOP CALGO SYNC_START SYNC_STOP CLR_START CLR_STOP
+ TS0 TS1 TS2 TS3 TS4 TS5 TP0 TP1 TP2 TP3 TP4 TP5 BEG_START BEG_STOP CMP_START CMP_STOP VDDA VDDD VSS

* the reference pin is the sources' gate line
xbias  IBIAS vbc VDDA VSS tdc_bias
xpd    PD pdo VDDD VSS tdc_powerdown

xstart START CLK ARM_START CALGO SYNC_START CLR_START pdo TS0 TS1 TS2 TS3 TS4 TS5 IBIAS vbc BEG_START CMP_START
+ VDDA VDDD VSS tdc_channel
xstop  STOP CLK ARM_STOP CALGO SYNC_STOP CLR_STOP pdo TP0 TP1 TP2 TP3 TP4 TP5 IBIAS vbc BEG_STOP CMP_STOP
+ VDDA VDDD VSS tdc_channel

* estimated wire loads of the shared nets
cwvbp  IBIAS VSS 60f
cwvbc  vbc VSS 40f
cwpdo  pdo VSS 20f
cwclk  CLK VSS 30f

.ends tdc_core
