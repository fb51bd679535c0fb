v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output mirrors: the loop's PMOS sources and the iref copy, the isense mirror, every PMOS cascode and its bias} -560 -760 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=pg}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=casp}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=top}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vgs1}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=sin}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=iref}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=isense}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=ld}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=bn}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=casps}
C {cells/group_loop_pmos.sym} 0 0 0 0 {name=xsources}
C {lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=m3m}
C {lab_pin.sym} -60 -10 0 0 {name=l2 sig_type=std_logic lab=m4m}
C {lab_pin.sym} -60 10 0 0 {name=l3 sig_type=std_logic lab=m5m}
C {lab_pin.sym} -60 30 0 0 {name=l4 sig_type=std_logic lab=pg}
C {lab_pin.sym} 60 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -10 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 10 0 1 {name=l7 sig_type=std_logic lab=vss}
C {cells/group_cascodes.sym} 300 0 0 0 {name=xcascodes}
C {lab_pin.sym} 240 -70 0 0 {name=l8 sig_type=std_logic lab=top}
C {lab_pin.sym} 240 -50 0 0 {name=l9 sig_type=std_logic lab=vgs1}
C {lab_pin.sym} 240 -30 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 240 -10 0 0 {name=l11 sig_type=std_logic lab=sin}
C {lab_pin.sym} 240 10 0 0 {name=l12 sig_type=std_logic lab=isense}
C {lab_pin.sym} 240 30 0 0 {name=l13 sig_type=std_logic lab=casp}
C {lab_pin.sym} 240 50 0 0 {name=l14 sig_type=std_logic lab=casps}
C {lab_pin.sym} 240 70 0 0 {name=l15 sig_type=std_logic lab=m3m}
C {lab_pin.sym} 360 -70 0 1 {name=l16 sig_type=std_logic lab=m4m}
C {lab_pin.sym} 360 -50 0 1 {name=l17 sig_type=std_logic lab=m5m}
C {lab_pin.sym} 360 -30 0 1 {name=l18 sig_type=std_logic lab=smi}
C {lab_pin.sym} 360 -10 0 1 {name=l19 sig_type=std_logic lab=smo}
C {lab_pin.sym} 360 10 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 50 0 1 {name=l22 sig_type=std_logic lab=vss}
C {cells/group_isense.sym} 600 0 0 0 {name=xisense}
C {lab_pin.sym} 540 -40 0 0 {name=l23 sig_type=std_logic lab=smi}
C {lab_pin.sym} 540 -20 0 0 {name=l24 sig_type=std_logic lab=smo}
C {lab_pin.sym} 540 0 0 0 {name=l25 sig_type=std_logic lab=bn}
C {lab_pin.sym} 540 20 0 0 {name=l26 sig_type=std_logic lab=ld}
C {lab_pin.sym} 540 40 0 0 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 -40 0 1 {name=l28 sig_type=std_logic lab=sin}
C {lab_pin.sym} 660 -20 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 20 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MBS1 l=10u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l32 sig_type=std_logic lab=casps}
C {lab_pin.sym} -20 300 0 0 {name=l33 sig_type=std_logic lab=casps}
C {lab_pin.sym} 20 270 0 1 {name=l34 sig_type=std_logic lab=casps_diode1}
C {lab_pin.sym} 20 300 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=MBS2 l=10u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l36 sig_type=std_logic lab=casps_diode1}
C {lab_pin.sym} -20 380 0 0 {name=l37 sig_type=std_logic lab=casps}
C {lab_pin.sym} 20 350 0 1 {name=l38 sig_type=std_logic lab=casps_diode2}
C {lab_pin.sym} 20 380 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MBS3 l=10u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l40 sig_type=std_logic lab=casps_diode2}
C {lab_pin.sym} -20 460 0 0 {name=l41 sig_type=std_logic lab=casps}
C {lab_pin.sym} 20 430 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 460 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MBF1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l44 sig_type=std_logic lab=bn}
C {lab_pin.sym} 280 300 0 0 {name=l45 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 270 0 1 {name=l46 sig_type=std_logic lab=floor1}
C {lab_pin.sym} 320 300 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 380 0 0 {name=MBF2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l48 sig_type=std_logic lab=floor1}
C {lab_pin.sym} 280 380 0 0 {name=l49 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 350 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 380 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {isense cascode bias: an eighth of Isense and a floor from pg, mirrored in the NMOS group, into a PMOS diode} -60 220 0 0 0.2 0.2 {}
