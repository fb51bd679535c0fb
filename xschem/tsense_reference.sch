v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference loop: M1 at ZTC, the divider's top held at VGS1 by the amplifier, Iref = VGS1 / R} -560 -760 0 0 0.3 0.3 {}
T {The amplifier's load is in the isense group, and the isense cascodes' bias mirror in the NMOS group} -560 -720 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=vgs1}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=top}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=tap}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=pg}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=casp}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=ld}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=bn}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=casps}
C {cells/group_loop_nmos.sym} 0 0 0 0 {name=xloop}
C {lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=vgs1}
C {lab_pin.sym} -60 -10 0 0 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -60 10 0 0 {name=l3 sig_type=std_logic lab=casp}
C {lab_pin.sym} -60 30 0 0 {name=l4 sig_type=std_logic lab=bn}
C {lab_pin.sym} 60 -30 0 1 {name=l5 sig_type=std_logic lab=casps}
C {lab_pin.sym} 60 -10 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 10 0 1 {name=l7 sig_type=std_logic lab=vss}
C {cells/group_amplifier.sym} 300 0 0 0 {name=xamplifier}
C {lab_pin.sym} 240 -30 0 0 {name=l8 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 -10 0 0 {name=l9 sig_type=std_logic lab=ld}
C {lab_pin.sym} 240 10 0 0 {name=l10 sig_type=std_logic lab=vgs1}
C {lab_pin.sym} 240 30 0 0 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 -30 0 1 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 -10 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 10 0 1 {name=l14 sig_type=std_logic lab=vss}
C {cells/divider_tsense.sym} 900 0 0 0 {name=xdiv}
C {lab_pin.sym} 840 -10 0 0 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 840 10 0 0 {name=l16 sig_type=std_logic lab=tap}
C {lab_pin.sym} 960 -10 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 10 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MBP1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=casp}
C {lab_pin.sym} -20 300 0 0 {name=l20 sig_type=std_logic lab=casp}
C {lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=casp_diode1}
C {lab_pin.sym} 20 300 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=MBP2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l23 sig_type=std_logic lab=casp_diode1}
C {lab_pin.sym} -20 380 0 0 {name=l24 sig_type=std_logic lab=casp}
C {lab_pin.sym} 20 350 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 380 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MCP l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l28 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MCN l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l32 sig_type=std_logic lab=vgs1}
C {lab_pin.sym} 620 330 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l34 sig_type=std_logic lab=vss}
T {Cascode bias: two replica strings into a PMOS diode} -60 220 0 0 0.2 0.2 {}
T {Compensation: gate capacitors on pg and vgs1} 260 220 0 0 0.2 0.2 {}
