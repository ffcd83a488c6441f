* peptileclock analog top level
.subckt pcl_analog ref_in band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fallback
+ clk_en ref_clk div_clk s0 s1 s2 s3 clk_out vtile vclk vss

* RING SUPPLY
xsupply fallback vtile vclk vring vss pcl_ring_supply

* REFERENCE
xref ref_in ref_clk vtile vss pcl_ref_buf

* BAND CODE
* A bank switch is on when its band bit is 0, so band 0 is the slowest band. The inverters run from
* vring because an on switch's gate drive sets its resistance and with it the ring's frequency.
xbinv0 vss vring band0 sw0 INVx1_ASAP7_75t_R
xbinv1 vss vring band1 sw1 INVx1_ASAP7_75t_R
xbinv2 vss vring band2 sw2 INVx1_ASAP7_75t_R
xbinv3 vss vring band3 sw3 INVx1_ASAP7_75t_R
xbinv4 vss vring band4 sw4 INVx1_ASAP7_75t_R

* FINE CODE
xfbuf0 vss vtile fine0 d0 BUFx2_ASAP7_75t_R
xfbuf1 vss vtile fine1 d1 BUFx2_ASAP7_75t_R
xfbuf2 vss vtile fine2 d2 BUFx2_ASAP7_75t_R
xfbuf3 vss vtile fine3 d3 BUFx2_ASAP7_75t_R
xfbuf4 vss vtile fine4 d4 BUFx2_ASAP7_75t_R
xfbuf5 vss vtile fine5 d5 BUFx2_ASAP7_75t_R
* The DAC string and the offset divider set the ring's frequency, so they follow vring.
xdac d0 d1 d2 d3 d4 d5 v_fine vring vss pcl_dac6
xoff vring v_offa v_offb vss pcl_offset_div

* CLOCK ENABLE
xenbuf vss vtile clk_en en BUFx2_ASAP7_75t_R

* OSCILLATOR
xring sw0 sw1 sw2 sw3 sw4 v_fine v_offa v_offb en ring_clk clk_out vring vtile vss pcl_ring

* COUNTING
xpre ring_clk j0 j1 j2 div_clk vtile vss pcl_prescaler
xsamp ref_clk j0 j1 j2 div_clk s0 s1 s2 s3 vtile vss pcl_sampler

* WIRE LOADS
cw_vring vring vss {0.15f*cscale*wire}
cw_sw0 sw0 vss {0.15f*cscale*wire}
cw_sw1 sw1 vss {0.15f*cscale*wire}
cw_sw2 sw2 vss {0.15f*cscale*wire}
cw_sw3 sw3 vss {0.15f*cscale*wire}
cw_sw4 sw4 vss {0.15f*cscale*wire}
cw_d0 d0 vss {0.15f*cscale*wire}
cw_d1 d1 vss {0.15f*cscale*wire}
cw_d2 d2 vss {0.15f*cscale*wire}
cw_d3 d3 vss {0.15f*cscale*wire}
cw_d4 d4 vss {0.15f*cscale*wire}
cw_d5 d5 vss {0.15f*cscale*wire}
cw_vfine v_fine vss {0.15f*cscale*wire}
cw_offa v_offa vss {0.15f*cscale*wire}
cw_offb v_offb vss {0.15f*cscale*wire}
cw_en en vss {0.15f*cscale*wire}
cw_ring ring_clk vss {0.15f*cscale*wire}
cw_j0 j0 vss {0.15f*cscale*wire}
cw_j1 j1 vss {0.15f*cscale*wire}
cw_j2 j2 vss {0.15f*cscale*wire}
cw_div div_clk vss {0.15f*cscale*wire}
cw_ref ref_clk vss {0.15f*cscale*wire}
.ends pcl_analog
