* made-up top level for the supply meters
.subckt top in out en vtile vss
xa in mid vtile vss buffer
xb vss vtile en
+ sel inverter
cw mid vss {0.15f*cscale*wire}
rb mid out {1k*rscale}
.ends top
.subckt other in vtile vss
xc in vtile vss buffer
.ends other
