v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up and enable: injectors released by a detector on VGS1, pull-ups and pull-downs on en} -560 -760 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=en}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vgs1}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=pg}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=casp}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=casn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MEN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MEP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -120 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MOFFPG l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 -120 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 -150 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MOFFCP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l13 sig_type=std_logic lab=casp}
C {lab_pin.sym} 380 -120 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 -150 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MOFFCN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l17 sig_type=std_logic lab=casn}
C {lab_pin.sym} 180 100 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MOFFVG l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 sig_type=std_logic lab=vgs1}
C {lab_pin.sym} 380 100 0 0 {name=l22 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MOFFDT l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l25 sig_type=std_logic lab=det}
C {lab_pin.sym} 580 100 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MDN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l29 sig_type=std_logic lab=det}
C {lab_pin.sym} 780 100 0 0 {name=l30 sig_type=std_logic lab=vgs1}
C {lab_pin.sym} 820 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -420 0 0 {name=MDP1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -390 0 1 {name=l33 sig_type=std_logic lab=det}
C {lab_pin.sym} 780 -420 0 0 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 -450 0 1 {name=l35 sig_type=std_logic lab=detector1}
C {lab_pin.sym} 820 -420 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -340 0 0 {name=MDP2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 1 {name=l37 sig_type=std_logic lab=detector1}
C {lab_pin.sym} 780 -340 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 -370 0 1 {name=l39 sig_type=std_logic lab=detector2}
C {lab_pin.sym} 820 -340 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -260 0 0 {name=MDP3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l41 sig_type=std_logic lab=detector2}
C {lab_pin.sym} 780 -260 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 -290 0 1 {name=l43 sig_type=std_logic lab=detector3}
C {lab_pin.sym} 820 -260 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=MDP4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l45 sig_type=std_logic lab=detector3}
C {lab_pin.sym} 780 -180 0 0 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 -210 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -180 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MIJ1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l49 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 100 0 0 {name=l50 sig_type=std_logic lab=det}
C {lab_pin.sym} 1020 130 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MIJ2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l53 sig_type=std_logic lab=casp}
C {lab_pin.sym} 1180 100 0 0 {name=l54 sig_type=std_logic lab=det}
C {lab_pin.sym} 1220 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l56 sig_type=std_logic lab=vss}
