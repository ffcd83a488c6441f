.subckt pcl_sampler ref j0 j1 j2 j3 s0 s1 s2 s3 vtile vss

* SAMPLING FLOPS
Xsample0 ref j0 s0 vtile vss pcl_sample_dff
Xsample1 ref j1 s1 vtile vss pcl_sample_dff
Xsample2 ref j2 s2 vtile vss pcl_sample_dff
Xsample3 ref j3 s3 vtile vss pcl_sample_dff

* WIRE LOADS
Cwref ref vss {0.15f*cscale*wire}
.ends pcl_sampler
