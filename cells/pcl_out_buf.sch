v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vring}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vtile}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vring}
T {4 fins: light load on the ring, the same in every tap} 60 -10 0 0 0.25 0.25 {}
C {devices/nfet.sym} 0 120 0 0 {name=N2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vss}
T {same as N1} 60 110 0 0 0.25 0.25 {}
C {devices/pfet.sym} 400 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vtile}
T {24 fins: 20 fF spine input, fanout near 7 a stage} 460 -10 0 0 0.25 0.25 {}
T {on vtile: its load is the tile's spine} 460 10 0 0 0.25 0.25 {}
C {devices/nfet.sym} 400 120 0 0 {name=N4 model=nmos_rvt l=20n nfin=24}
C {lab_pin.sym} 420 90 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 120 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 150 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l16 sig_type=std_logic lab=vss}
T {same as N3} 460 110 0 0 0.25 0.25 {}
C {devices/cap.sym} 0 280 0 0 {name=C1 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 0 250 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 310 0 0 {name=l18 sig_type=std_logic lab=vss}
