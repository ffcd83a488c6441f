v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=node}
C {ipin.sym} -400 40 0 0 {name=p2 lab=v_fine}
C {ipin.sym} -400 80 0 0 {name=p3 lab=v_offa}
C {ipin.sym} -400 120 0 0 {name=p4 lab=v_offb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {devices/cap.sym} 0 0 0 0 {name=C1 value=\{165f*cscale\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=node}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gate_a}
T {4x set capacitance: 0.6 V gate swing} 60 -10 0 0 0.25 0.25 {}
C {devices/res.sym} 0 140 0 0 {name=R1 value=\{50k*rscale\}}
C {lab_pin.sym} 0 110 0 0 {name=l3 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 0 170 0 0 {name=l4 sig_type=std_logic lab=v_offa}
T {bias feed, 8 ns} 60 130 0 0 0.25 0.25 {}
C {devices/nfet.sym} 0 280 0 0 {name=N1 model=nmos_slvt l=20n nfin=614}
C {lab_pin.sym} 20 250 0 0 {name=l5 sig_type=std_logic lab=v_fine}
C {lab_pin.sym} -20 280 0 0 {name=l6 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 20 310 0 0 {name=l7 sig_type=std_logic lab=v_fine}
C {lab_pin.sym} 20 280 0 0 {name=l8 sig_type=std_logic lab=vss}
T {614 fins: 44% overlap at ss, low bands} 60 270 0 0 0.25 0.25 {}
C {devices/cap.sym} 320 140 0 0 {name=C3 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 320 110 0 0 {name=l9 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 320 170 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/cap.sym} 400 0 0 0 {name=C2 value=\{165f*cscale\}}
C {lab_pin.sym} 400 -30 0 0 {name=l11 sig_type=std_logic lab=node}
C {lab_pin.sym} 400 30 0 0 {name=l12 sig_type=std_logic lab=gate_b}
T {same as C1} 460 -10 0 0 0.25 0.25 {}
C {devices/res.sym} 400 140 0 0 {name=R2 value=\{50k*rscale\}}
C {lab_pin.sym} 400 110 0 0 {name=l13 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 400 170 0 0 {name=l14 sig_type=std_logic lab=v_offb}
T {same as R1} 460 130 0 0 0.25 0.25 {}
C {devices/nfet.sym} 400 280 0 0 {name=N2 model=nmos_slvt l=20n nfin=614}
C {lab_pin.sym} 420 250 0 0 {name=l15 sig_type=std_logic lab=v_fine}
C {lab_pin.sym} 380 280 0 0 {name=l16 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 420 310 0 0 {name=l17 sig_type=std_logic lab=v_fine}
C {lab_pin.sym} 420 280 0 0 {name=l18 sig_type=std_logic lab=vss}
T {identical set} 460 270 0 0 0.25 0.25 {}
C {devices/cap.sym} 720 140 0 0 {name=C4 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 720 110 0 0 {name=l19 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 720 170 0 0 {name=l20 sig_type=std_logic lab=vss}
