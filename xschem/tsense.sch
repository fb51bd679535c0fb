v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tsense: subthreshold-MOS temperature sensor, Isense / Iref rises about 3 %/K} -560 -760 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=en}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=trim0}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=trim1}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=trim2}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=trim3}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=trim4}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=isense}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=iref}
C {tsense_reference.sym} 0 0 0 0 {name=xreference}
C {lab_pin.sym} -60 -40 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 -20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=vgs1}
C {lab_pin.sym} -60 20 0 0 {name=l4 sig_type=std_logic lab=top}
C {lab_pin.sym} -60 40 0 0 {name=l5 sig_type=std_logic lab=tap}
C {lab_pin.sym} 60 -40 0 1 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 60 -20 0 1 {name=l7 sig_type=std_logic lab=casp}
C {lab_pin.sym} 60 0 0 1 {name=l8 sig_type=std_logic lab=ld}
C {lab_pin.sym} 60 20 0 1 {name=l9 sig_type=std_logic lab=bn}
C {lab_pin.sym} 60 40 0 1 {name=l10 sig_type=std_logic lab=casps}
C {tsense_mirrors.sym} 300 0 0 0 {name=xmirrors}
C {lab_pin.sym} 240 -50 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -10 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 10 0 0 {name=l14 sig_type=std_logic lab=casp}
C {lab_pin.sym} 240 30 0 0 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 240 50 0 0 {name=l16 sig_type=std_logic lab=vgs1}
C {lab_pin.sym} 360 -50 0 1 {name=l17 sig_type=std_logic lab=sin}
C {lab_pin.sym} 360 -30 0 1 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 360 -10 0 1 {name=l19 sig_type=std_logic lab=isense}
C {lab_pin.sym} 360 10 0 1 {name=l20 sig_type=std_logic lab=ld}
C {lab_pin.sym} 360 30 0 1 {name=l21 sig_type=std_logic lab=bn}
C {lab_pin.sym} 360 50 0 1 {name=l22 sig_type=std_logic lab=casps}
C {tsense_sensing.sym} 600 0 0 0 {name=xsensing}
C {lab_pin.sym} 540 -50 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -30 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -10 0 0 {name=l25 sig_type=std_logic lab=tap}
C {lab_pin.sym} 540 10 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 30 0 0 {name=l27 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 540 50 0 0 {name=l28 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 660 -50 0 1 {name=l29 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 660 -30 0 1 {name=l30 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 660 -10 0 1 {name=l31 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 660 10 0 1 {name=l32 sig_type=std_logic lab=sin}
C {lab_pin.sym} 660 30 0 1 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 50 0 1 {name=l34 sig_type=std_logic lab=casn}
C {tsense_enable.sym} 900 0 0 0 {name=xenable}
C {lab_pin.sym} 840 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -10 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 10 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} 840 30 0 0 {name=l38 sig_type=std_logic lab=vgs1}
C {lab_pin.sym} 960 -30 0 1 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 960 -10 0 1 {name=l40 sig_type=std_logic lab=casp}
C {lab_pin.sym} 960 10 0 1 {name=l41 sig_type=std_logic lab=casn}
