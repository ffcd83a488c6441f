* peptileclock three-stage ring with band banks, fine arrays and buffers
.subckt pcl_ring sw0 sw1 sw2 sw3 sw4 v_fine v_offa v_offb clk_en ring_clk clk_out vring vtile vss

* STAGES
x1 n3 n1 vring vss pcl_ring_inv
x2 n1 n2 vring vss pcl_ring_inv
x3 n2 n3 vring vss pcl_ring_inv

* BAND BANKS
* The hold taps sit on vring with the stages, since an off switch node's level sets the ring's load.
xb1 n1 sw0 sw1 sw2 sw3 sw4 vring vss pcl_band_bank
xb2 n2 sw0 sw1 sw2 sw3 sw4 vring vss pcl_band_bank
xb3 n3 sw0 sw1 sw2 sw3 sw4 vring vss pcl_band_bank

* FINE ARRAYS
xf1 n1 v_fine v_offa v_offb vss pcl_fine_array
xf2 n2 v_fine v_offa v_offb vss pcl_fine_array
xf3 n3 v_fine v_offa v_offb vss pcl_fine_array

* TAPS
* The n3 tap copies the divider tap and its prescaler clock load. Every tap has the same first
* stage, so every ring node sees the same input load. The clock gate's first stage is the output
* tap's, and the enable is retimed inside it by the ring's own clock.
xdiv n1 ring_clk vring vtile vss pcl_div_buf
xgate n2 clk_en gated vring vss pcl_clk_gate
xout gated clk_out vring vtile vss pcl_out_buf
xdummy n3 spare vring vtile vss pcl_div_buf
cspare spare vss {1.6f*cscale}

* WIRE LOADS
cw1 n1 vss {0.15f*cscale*wire}
cw2 n2 vss {0.15f*cscale*wire}
cw3 n3 vss {0.15f*cscale*wire}
cw4 spare vss {0.15f*cscale*wire}
cw5 gated vss {0.15f*cscale*wire}
.ends
