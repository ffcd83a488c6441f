* made-up ring for the route estimate: two nodes, a plate written either way round
.subckt pcl_band_bank node sw vtile vss
C1 node bot0 {60f*cscale}
N1 bot0 sw vss vss nmos_rvt l=20n nfin=8
R1 bot0 vtile {2000k*rscale}
C11 bot0 vss {0.15f*cscale*wire}
C2 node bot1 {120f*cscale}
C6 node vss 20f
.ends

.subckt pcl_fine_array node v_fine vss
C1 node gate_a {100f*cscale}
C2 gate_b node
+ 100f
C3 gate_a vss {0.15f*cscale*wire}
.ends

.subckt pcl_ring sw v_fine vtile vss
xb1 n1 sw vtile vss pcl_band_bank
xf1 n1 v_fine vss pcl_fine_array
xb2 n2 sw vtile vss pcl_band_bank
cw1 n1 vss {0.15f*cscale*wire}
cspare n2 vss 15f
.ends
