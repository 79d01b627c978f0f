* wiring inside both channels of tdc_core, for decks that instantiate it as xcore
.include channel_wiring.sp
xwirest xcore.xstart.c1 xcore.xstart.c2 xcore.xstart.chg xcore.xstart.chgb xcore.xstart.rst1 xcore.xstart.ramp
+ xcore.xstart.rampb xcore.xstart.ckc xcore.xstart.xint.xi1 xcore.xstart.xint.si1 xcore.xstart.xrs.sum
+ ibias xcore.vbc 0 tdc_channel_wiring
xwiresp xcore.xstop.c1 xcore.xstop.c2 xcore.xstop.chg xcore.xstop.chgb xcore.xstop.rst1 xcore.xstop.ramp
+ xcore.xstop.rampb xcore.xstop.ckc xcore.xstop.xint.xi1 xcore.xstop.xint.si1 xcore.xstop.xrs.sum
+ ibias xcore.vbc 0 tdc_channel_wiring
