v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=fallback}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vtile}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vclk}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vring}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {SWITCHES} 0 -160 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2600}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vring}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate_tile}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vtile}
T {2600 fins, 4.9 Ohm at ss: its drop costs the ring 0.84% at ss, band 31, code 63 (2000 fins: 1.09%); with N2 it adds about 0.2 pF to vring, a 1 ps pole, so the adaptive droop stretch is kept whole} 60 -10 0 0 0.25 0.25 {}
C {devices/pfet.sym} 0 160 0 0 {name=N2 model=pmos_rvt l=20n nfin=2600}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=vring}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=gate_clk}
C {lab_pin.sym} 20 190 0 0 {name=l7 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vclk}
T {2600 fins, as N1: fallback loses the same 0.84% at ss, and its drain is half of what the switches add to vring in adaptive mode} 60 150 0 0 0.25 0.25 {}
T {BREAK BEFORE MAKE} 0 300 0 0 0.3 0.3 {}
T {Every driver sits on vclk, so an off switch's gate is never below the rail that vring follows in a vtile droop} 0 330 0 0 0.25 0.25 {}
C {kit/INVx1_ASAP7_75t_R.sym} 0 400 0 0 {name=x1}
C {lab_pin.sym} -60 410 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 430 0 0 {name=l10 sig_type=std_logic lab=vclk}
C {lab_pin.sym} -60 450 0 0 {name=l11 sig_type=std_logic lab=fallback}
C {lab_pin.sym} 60 470 0 0 {name=l12 sig_type=std_logic lab=adaptive}
C {kit/NAND2xp5_ASAP7_75t_R.sym} 300 400 0 0 {name=x2}
C {lab_pin.sym} 240 410 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 430 0 0 {name=l14 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 240 450 0 0 {name=l15 sig_type=std_logic lab=adaptive}
C {lab_pin.sym} 240 470 0 0 {name=l16 sig_type=std_logic lab=gate_clk}
C {lab_pin.sym} 360 490 0 0 {name=l17 sig_type=std_logic lab=gate_tile}
T {x2 pulls gate_tile low only once gate_clk is above its threshold} 380 410 0 0 0.25 0.25 {}
C {kit/NAND2xp5_ASAP7_75t_R.sym} 300 600 0 0 {name=x3}
C {lab_pin.sym} 240 610 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 630 0 0 {name=l19 sig_type=std_logic lab=vclk}
C {lab_pin.sym} 240 650 0 0 {name=l20 sig_type=std_logic lab=fallback}
C {lab_pin.sym} 240 670 0 0 {name=l21 sig_type=std_logic lab=gate_tile}
C {lab_pin.sym} 360 690 0 0 {name=l22 sig_type=std_logic lab=gate_clk}
T {x3 pulls gate_clk low only once gate_tile is above its threshold} 380 610 0 0 0.25 0.25 {}
T {smallest NAND: a mode change may take nanoseconds, and every static kit-cell node costs every bench} 380 640 0 0 0.25 0.25 {}
C {devices/cap.sym} 700 400 0 0 {name=C1 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 700 370 0 0 {name=l23 sig_type=std_logic lab=adaptive}
C {lab_pin.sym} 700 430 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/cap.sym} 900 400 0 0 {name=C2 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 900 370 0 0 {name=l25 sig_type=std_logic lab=gate_tile}
C {lab_pin.sym} 900 430 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1100 400 0 0 {name=C3 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1100 370 0 0 {name=l27 sig_type=std_logic lab=gate_clk}
C {lab_pin.sym} 1100 430 0 0 {name=l28 sig_type=std_logic lab=vss}
