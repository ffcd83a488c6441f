v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vtile}
C {opin.sym} -400 40 0 0 {name=p2 lab=v_offa}
C {opin.sym} -400 80 0 0 {name=p3 lab=v_offb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=R1 value=\{0.8k*rscale\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=v_offb}
T {v_offb at 0.986 vtile} 60 -10 0 0 0.25 0.25 {}
C {devices/res.sym} 0 120 0 0 {name=R2 value=\{44k*rscale\}}
C {lab_pin.sym} 0 90 0 0 {name=l3 sig_type=std_logic lab=v_offb}
C {lab_pin.sym} 0 150 0 0 {name=l4 sig_type=std_logic lab=v_offa}
T {12.5 uA string: 8.8 uW at tt, 11.3 uW at ff} 60 110 0 0 0.25 0.25 {}
C {devices/res.sym} 0 240 0 0 {name=R3 value=\{11.2k*rscale\}}
C {lab_pin.sym} 0 210 0 0 {name=l5 sig_type=std_logic lab=v_offa}
C {lab_pin.sym} 0 270 0 0 {name=l6 sig_type=std_logic lab=vss}
T {v_offa at 0.2 vtile} 60 230 0 0 0.25 0.25 {}
C {devices/cap.sym} 300 0 0 0 {name=C1 value=\{0.5p*cscale\}}
C {lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=v_offb}
C {lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {0.4 ns filter, 0.8 kOhm source} 360 -10 0 0 0.25 0.25 {}
C {devices/cap.sym} 300 240 0 0 {name=C2 value=\{1p*cscale\}}
C {lab_pin.sym} 300 210 0 0 {name=l9 sig_type=std_logic lab=v_offa}
C {lab_pin.sym} 300 270 0 0 {name=l10 sig_type=std_logic lab=vss}
T {9 ns filter, 9 kOhm source: a ring start pulls it 0.9 mV at tt, 1.8 mV at ss} 360 230 0 0 0.25 0.25 {}
