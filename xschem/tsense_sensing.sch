v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sensing path: the sensing array on the tap, its trim decoder and the regulated cascode on d} -560 -760 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=tap}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=en}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=trim0}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=trim1}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=trim2}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=trim3}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=trim4}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=sin}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=pg}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=casn}
C {cells/sensing_cell_2x10.sym} 0 0 0 0 {name=xarray}
C {lab_pin.sym} -60 -170 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} -60 -150 0 0 {name=l2 sig_type=std_logic lab=tap}
C {lab_pin.sym} -60 -130 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -110 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} -60 -90 0 0 {name=l5 sig_type=std_logic lab=t1}
C {lab_pin.sym} -60 -70 0 0 {name=l6 sig_type=std_logic lab=t2}
C {lab_pin.sym} -60 -50 0 0 {name=l7 sig_type=std_logic lab=t3}
C {lab_pin.sym} -60 -30 0 0 {name=l8 sig_type=std_logic lab=t4}
C {lab_pin.sym} -60 -10 0 0 {name=l9 sig_type=std_logic lab=t5}
C {lab_pin.sym} -60 10 0 0 {name=l10 sig_type=std_logic lab=t6}
C {lab_pin.sym} -60 30 0 0 {name=l11 sig_type=std_logic lab=t7}
C {lab_pin.sym} -60 50 0 0 {name=l12 sig_type=std_logic lab=t8}
C {lab_pin.sym} -60 70 0 0 {name=l13 sig_type=std_logic lab=t9}
C {lab_pin.sym} -60 90 0 0 {name=l14 sig_type=std_logic lab=t10}
C {lab_pin.sym} -60 110 0 0 {name=l15 sig_type=std_logic lab=t11}
C {lab_pin.sym} -60 130 0 0 {name=l16 sig_type=std_logic lab=t12}
C {lab_pin.sym} -60 150 0 0 {name=l17 sig_type=std_logic lab=t13}
C {lab_pin.sym} -60 170 0 0 {name=l18 sig_type=std_logic lab=t14}
C {lab_pin.sym} 60 -170 0 1 {name=l19 sig_type=std_logic lab=t15}
C {lab_pin.sym} 60 -150 0 1 {name=l20 sig_type=std_logic lab=t16}
C {lab_pin.sym} 60 -130 0 1 {name=l21 sig_type=std_logic lab=t17}
C {lab_pin.sym} 60 -110 0 1 {name=l22 sig_type=std_logic lab=t18}
C {lab_pin.sym} 60 -90 0 1 {name=l23 sig_type=std_logic lab=t19}
C {lab_pin.sym} 60 -70 0 1 {name=l24 sig_type=std_logic lab=t20}
C {lab_pin.sym} 60 -50 0 1 {name=l25 sig_type=std_logic lab=t21}
C {lab_pin.sym} 60 -30 0 1 {name=l26 sig_type=std_logic lab=t22}
C {lab_pin.sym} 60 -10 0 1 {name=l27 sig_type=std_logic lab=t23}
C {lab_pin.sym} 60 10 0 1 {name=l28 sig_type=std_logic lab=t24}
C {lab_pin.sym} 60 30 0 1 {name=l29 sig_type=std_logic lab=t25}
C {lab_pin.sym} 60 50 0 1 {name=l30 sig_type=std_logic lab=t26}
C {lab_pin.sym} 60 70 0 1 {name=l31 sig_type=std_logic lab=t27}
C {lab_pin.sym} 60 90 0 1 {name=l32 sig_type=std_logic lab=t28}
C {lab_pin.sym} 60 110 0 1 {name=l33 sig_type=std_logic lab=t29}
C {lab_pin.sym} 60 130 0 1 {name=l34 sig_type=std_logic lab=t30}
C {lab_pin.sym} 60 150 0 1 {name=l35 sig_type=std_logic lab=t31}
C {lab_pin.sym} 60 170 0 1 {name=l36 sig_type=std_logic lab=vss}
C {cells/decoder.sym} 400 0 0 0 {name=xdecoder}
C {lab_pin.sym} 340 -180 0 0 {name=l37 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 340 -160 0 0 {name=l38 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 340 -140 0 0 {name=l39 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 340 -120 0 0 {name=l40 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 340 -100 0 0 {name=l41 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 340 -80 0 0 {name=l42 sig_type=std_logic lab=t1}
C {lab_pin.sym} 340 -60 0 0 {name=l43 sig_type=std_logic lab=t2}
C {lab_pin.sym} 340 -40 0 0 {name=l44 sig_type=std_logic lab=t3}
C {lab_pin.sym} 340 -20 0 0 {name=l45 sig_type=std_logic lab=t4}
C {lab_pin.sym} 340 0 0 0 {name=l46 sig_type=std_logic lab=t5}
C {lab_pin.sym} 340 20 0 0 {name=l47 sig_type=std_logic lab=t6}
C {lab_pin.sym} 340 40 0 0 {name=l48 sig_type=std_logic lab=t7}
C {lab_pin.sym} 340 60 0 0 {name=l49 sig_type=std_logic lab=t8}
C {lab_pin.sym} 340 80 0 0 {name=l50 sig_type=std_logic lab=t9}
C {lab_pin.sym} 340 100 0 0 {name=l51 sig_type=std_logic lab=t10}
C {lab_pin.sym} 340 120 0 0 {name=l52 sig_type=std_logic lab=t11}
C {lab_pin.sym} 340 140 0 0 {name=l53 sig_type=std_logic lab=t12}
C {lab_pin.sym} 340 160 0 0 {name=l54 sig_type=std_logic lab=t13}
C {lab_pin.sym} 340 180 0 0 {name=l55 sig_type=std_logic lab=t14}
C {lab_pin.sym} 460 -180 0 1 {name=l56 sig_type=std_logic lab=t15}
C {lab_pin.sym} 460 -160 0 1 {name=l57 sig_type=std_logic lab=t16}
C {lab_pin.sym} 460 -140 0 1 {name=l58 sig_type=std_logic lab=t17}
C {lab_pin.sym} 460 -120 0 1 {name=l59 sig_type=std_logic lab=t18}
C {lab_pin.sym} 460 -100 0 1 {name=l60 sig_type=std_logic lab=t19}
C {lab_pin.sym} 460 -80 0 1 {name=l61 sig_type=std_logic lab=t20}
C {lab_pin.sym} 460 -60 0 1 {name=l62 sig_type=std_logic lab=t21}
C {lab_pin.sym} 460 -40 0 1 {name=l63 sig_type=std_logic lab=t22}
C {lab_pin.sym} 460 -20 0 1 {name=l64 sig_type=std_logic lab=t23}
C {lab_pin.sym} 460 0 0 1 {name=l65 sig_type=std_logic lab=t24}
C {lab_pin.sym} 460 20 0 1 {name=l66 sig_type=std_logic lab=t25}
C {lab_pin.sym} 460 40 0 1 {name=l67 sig_type=std_logic lab=t26}
C {lab_pin.sym} 460 60 0 1 {name=l68 sig_type=std_logic lab=t27}
C {lab_pin.sym} 460 80 0 1 {name=l69 sig_type=std_logic lab=t28}
C {lab_pin.sym} 460 100 0 1 {name=l70 sig_type=std_logic lab=t29}
C {lab_pin.sym} 460 120 0 1 {name=l71 sig_type=std_logic lab=t30}
C {lab_pin.sym} 460 140 0 1 {name=l72 sig_type=std_logic lab=t31}
C {lab_pin.sym} 460 160 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 180 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MN l=5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l75 sig_type=std_logic lab=sin}
C {lab_pin.sym} 780 -200 0 0 {name=l76 sig_type=std_logic lab=casn}
C {lab_pin.sym} 820 -170 0 1 {name=l77 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 -200 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MG1 l=9.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l79 sig_type=std_logic lab=casn}
C {lab_pin.sym} 780 0 0 0 {name=l80 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 30 0 1 {name=l81 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 820 0 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MG2 l=9.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l83 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 780 80 0 0 {name=l84 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 110 0 1 {name=l85 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 820 80 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MG3 l=9.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l87 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 780 160 0 0 {name=l88 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 190 0 1 {name=l89 sig_type=std_logic lab=gain3}
C {lab_pin.sym} 820 160 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MG4 l=9.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l91 sig_type=std_logic lab=gain3}
C {lab_pin.sym} 780 240 0 0 {name=l92 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 270 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 240 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MGL l=10u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l95 sig_type=std_logic lab=casn}
C {lab_pin.sym} 980 -200 0 0 {name=l96 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 -230 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -200 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MCC l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=l100 sig_type=std_logic lab=casn}
C {lab_pin.sym} 1020 130 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l102 sig_type=std_logic lab=vss}
