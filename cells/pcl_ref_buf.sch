v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 30 0 0 {name=p2 lab=out}
C {iopin.sym} -300 60 0 0 {name=p3 lab=vtile}
C {iopin.sym} -300 90 0 0 {name=p4 lab=vss}
T {FIRST STAGE} -40 110 0 0 0.35 0.35 {}
C {devices/pfet.sym} 0 200 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vtile}
T {2 fins: drives the second stage only} -60 245 0 0 0.18 0.18 {}
C {devices/nfet.sym} 260 200 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 170 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 240 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2 fins: matches the pull-up} 200 245 0 0 0.18 0.18 {}
T {OUTPUT STAGE} -40 370 0 0 0.35 0.35 {}
C {devices/pfet.sym} 0 460 0 0 {name=N3 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 460 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 490 0 1 {name=l11 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 20 460 0 1 {name=l12 sig_type=std_logic lab=vtile}
T {4 fins: four sampler clocks, 10 ps edges} -60 505 0 0 0.18 0.18 {}
C {devices/nfet.sym} 260 460 0 0 {name=N4 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 280 430 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 460 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 490 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 460 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4 fins: matches the pull-up} 200 505 0 0 0.18 0.18 {}
T {WIRE LOADS} -40 630 0 0 0.35 0.35 {}
C {devices/cap.sym} 0 720 0 0 {name=Cw1 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 0 690 0 1 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 750 0 1 {name=l18 sig_type=std_logic lab=vss}
