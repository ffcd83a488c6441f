* made-up cells for the mismatch rewrite
.subckt pair a b vtile vss
* two stacked devices, one with the kit's placement comments
N1 a b vss vss nmos_rvt l=20n nfin=2 $x=0.071 $y=0.027
N2 a b
+ vtile vtile
+ pmos_lvt l=20n nfin=4
C1 a vss {0.15f*cscale*wire}
.ends pair

.subckt chain in out vtile vss
x1 in mid vtile vss pair
x2 mid out vtile vss pair
R1 mid vss {10k*rscale}
Nslow out in vss vss nmos_slvt l=20n nfin=8
.ends chain
