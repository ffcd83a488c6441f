.subckt pcl_prescaler clk j0 j1 j2 j3 vtile vss

* JOHNSON STAGES
* The first stage takes D0 = ~J3 & (J1 | ~J2), so every illegal state rejoins the count.
Xstage0 clk qb3 j1 qb2 j0 qb0 vtile vss pcl_tspc_dff
Xstage1 clk j0 j0 j0 j1 qb1 vtile vss pcl_tspc_dff
Xstage2 clk j1 j1 j1 j2 qb2 vtile vss pcl_tspc_dff
Xstage3 clk j2 j2 j2 j3 qb3 vtile vss pcl_tspc_dff

* WIRE LOADS
Cwclk clk vss {0.15f*cscale*wire}
Cwj0 j0 vss {0.15f*cscale*wire}
Cwj1 j1 vss {0.15f*cscale*wire}
Cwj2 j2 vss {0.15f*cscale*wire}
Cwj3 j3 vss {0.15f*cscale*wire}
Cwqb2 qb2 vss {0.15f*cscale*wire}
Cwqb3 qb3 vss {0.15f*cscale*wire}
.ends pcl_prescaler
