** probe test case: bias block with one replica loop
.subckt lna_bias iref vbias vcas vdd vss
*.PININFO iref:I vbias:O vcas:O vdd:B vss:B
XMCR iref vcas cr vss sg13_lv_nmos w=5.33u l=0.26u ng=1 m=1
XMBR cr iref replica_source vss sg13_lv_nmos w=4.44u l=0.13u ng=1 m=1
+ rfmode=1
XRF iref vbias vss rppd w=0.5e-6 l=2e-6 m=1 b=0
.ends
