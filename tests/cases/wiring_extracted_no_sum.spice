* tdc_channel, extracted by Magic
.subckt tdc_bias VBP VBC VDD VSS
Cw0 VBP VSS 1e-12
.ends tdc_bias
.subckt tdc_channel EVT CLK ARM CALGO SYNC CLR PD T0 T1 T2 T3 T4 T5 VBP VBC BEG CMP VDDA VDDD VSS
X0 VDDA VBP xint_si1 VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=8u pre_layout=0
X1 c1 rst1 VSS VSS sg13_hv_nmos w=2u l=0.45u
Cw0 c1 VSS 2.05e-14
Cw1 c1 c2 1.24e-14
Cw2 c2 VSS 9.37e-14
Cw3 chg chgb 1.47e-14
Cw4 chg VDDA 2.2f
Cw5 chgb VSS 2e-15
Cw6 rst1 VSS 1.5e-15
Cw7 ramp rampb 1.61e-14
Cw9 ckc xcmp_ckb 4.4e-15
Cw10 xint_xi1 xint_si1 1.29e-14
Cw11 xint_si1 xrs_sb 4.5e-14
Cw13 VBP VDDA
+ 6.86e-14
Cw14 VBC VSS 8.5e-15
Cw15 xcmp_p xcmp_q 3e-15
.ends
