* two-finger pair, one finger drawn each way round, a dummy, a capacitor and a MIM
.subckt pairs D G S VSS
X0 D G S VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=6u w=3u l=0.13u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=1p pd=6u as=0.5p ps=3u w=3u l=0.13u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=6u w=3u l=0.35u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0 ps=0 w=1u l=0.13u pre_layout=0
X4 D S cap_cmim l=4.3u w=4.3u
Cw1 D VSS 1.5e-15
.ends pairs
