* tdc_channel, extracted by Magic
.subckt tdc_channel VBP VBC VDDA VSS
X0 VDDA VBP si1 VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=8u pre_layout=0
X1 si1 VBP VDDA VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=8u pre_layout=0
X2 VDDA VBP si1 VDDA sg13_lv_pmos ad=0.03p pd=0.4u as=0.102p ps=1.28u
+ w=0.3u l=8u pre_layout=0
X3 VDDA VBP si1 VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.5u l=8u pre_layout=0
X4 c1 VSS cap_cmim l=14.7u w=14.7u
X5 c1 VSS c1 VSS sg13_lv_nmos ad=1f pd=1u as=1f ps=1u w=1u l=1u
X6 c1 VSS c1 VSS sg13_lv_nmos ad=3f pd=3u as=3f ps=3u w=1u l=1u
Cw0 c1 VSS 2e-14
.ends
