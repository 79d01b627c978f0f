* one interpolator channel, the drawn core
.include tdc_frontend.spice
.include tdc_interpolator.spice
.include tdc_ramp_source.spice
.include tdc_comparator.spice

.subckt tdc_channel EVT CLK ARM CALGO SYNC CLR PD T0 T1 T2 T3 T4 T5 VBP VBC VBCS BEG CMP VDDA VDDD VSS

xfe    EVT CLK ARM CALGO SYNC CLR PD CMP BEG chg chgb rst1 ramp rampb ckc VDDD VSS tdc_frontend
xint   VBP VBCS chg chgb rst1 rampb c1 c2 VDDA VSS tdc_interpolator
xrs    VBP VBC VBCS PD ramp rampb T0 T1 T2 T3 T4 T5 c2 VDDA VSS tdc_ramp_source
xcmp   c2 c1 ckc ramp PD VBP CMP VDDA VSS tdc_comparator

.ends tdc_channel
