* mirrored halves in the form of a Magic extraction
.subckt half vinp vinn x1p x1n d db vss
X0 vinp net_10_5 vss rppd l=20u w=0.5u b=0
X1 net_10_5 net_12_5 vss rppd l=20u w=0.5u b=0
X2 sum1p net_12_5 vss rppd l=20u w=0.5u b=0
X3 net_30_5 vinn vss rppd l=20u w=0.5u b=0
X4 net_28_5 net_30_5 vss rppd l=20u w=0.5u b=0
X5 net_28_5 sum1n vss rppd l=20u w=0.5u b=0
X6 sum1p x1n cap_cmim l=20u w=20u
X7 sum1n x1p cap_cmim l=20u w=20u
X8 xota1_drain_p d vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X9 xota1_drain_n db vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
Rfloat0 net_90_7 0 1e15
Rfloat1 net_92_7 0 1e15
Cw0 sum1p x1n 30.5e-15
Cw1 sum1n x1p 3.05e-14
Cw2 sum1p vss 90f
Cw3 sum1n vss 90f
Cw4 net_10_5 vss 2e-15
Cw5 net_30_5 vss 2e-15
Cw6 net_12_5 sum1p 0.5e-15
Cw7 net_28_5 sum1n 0.5e-15
Cw8 net_90_7 sum1p 1e-15
Cw9 net_92_7 sum1n 1e-15
Cw10 xota1_drain_p d 4e-15
Cw11 xota1_drain_n db 4e-15
Cw12 sum1p sum1n 5e-15
Cw13 x1p vss 100e-15
Cw14 x1n vss 100e-15
Cw15 vinp vss 3e-15
Cw16 vinn vss 3e-15
.ends
