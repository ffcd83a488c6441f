* made-up leaf for the area test
.subckt leaf_pair a b vss
N1 a b vss vss nmos_rvt l=20n nfin=3
N2 b a vss vss pmos_rvt l=20n
+ nfin=5
C1 a b {7f*cscale}
C2 a vss {0.15f*cscale*wire}
R1 a b {2k*rscale}
.ends
