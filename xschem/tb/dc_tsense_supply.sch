v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dc_tsense_supply: the change of Isense / Iref from 1.08 V to 1.32 V} 0 -760 0 0 0.4 0.4 {}
T {The sensor is the netlist that make netlist writes, included in block SENSOR as instance xdut.
Run make netlist again after you change the sensor's schematic or its library cells.} 0 -720 0 0 0.25 0.25 {}
T {Code and temperature in block NGSPICE, the supply's two ends in its parameter vdd and its alter line, process corner in block MODELS} 0 -650 0 0 0.25 0.25 {}
C {devices/vsource.sym} 0 0 0 0 {name=Vvdd value=\{vdd\} savecurrent=false}
N 0 -80 0 -30 {lab=vdd}
C {devices/lab_pin.sym} 0 -80 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 30 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 120 0 0 0 {name=Vvss value=0 savecurrent=false}
N 120 -80 120 -30 {lab=vss}
C {devices/lab_pin.sym} 120 -80 0 0 {name=p2 sig_type=std_logic lab=vss}
C {devices/gnd.sym} 120 30 0 0 {name=l2 lab=GND}
C {devices/vcvs.sym} 280 0 0 0 {name=Een value="1"}
N 280 -80 280 -30 {lab=en}
C {devices/lab_pin.sym} 280 -80 0 0 {name=p3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 240 -20 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 240 20 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 280 30 0 0 {name=l4 lab=GND}
C {devices/vcvs.sym} 460 0 0 0 {name=Etrim0 value="\{floor(code/1)%2\}"}
N 460 -80 460 -30 {lab=trim0}
C {devices/lab_pin.sym} 460 -80 0 0 {name=p5 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 420 -20 0 0 {name=p6 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 420 20 0 0 {name=l5 lab=GND}
C {devices/gnd.sym} 460 30 0 0 {name=l6 lab=GND}
C {devices/vcvs.sym} 640 0 0 0 {name=Etrim1 value="\{floor(code/2)%2\}"}
N 640 -80 640 -30 {lab=trim1}
C {devices/lab_pin.sym} 640 -80 0 0 {name=p7 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 600 -20 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 600 20 0 0 {name=l7 lab=GND}
C {devices/gnd.sym} 640 30 0 0 {name=l8 lab=GND}
C {devices/vcvs.sym} 820 0 0 0 {name=Etrim2 value="\{floor(code/4)%2\}"}
N 820 -80 820 -30 {lab=trim2}
C {devices/lab_pin.sym} 820 -80 0 0 {name=p9 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 780 -20 0 0 {name=p10 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 780 20 0 0 {name=l9 lab=GND}
C {devices/gnd.sym} 820 30 0 0 {name=l10 lab=GND}
C {devices/vcvs.sym} 1000 0 0 0 {name=Etrim3 value="\{floor(code/8)%2\}"}
N 1000 -80 1000 -30 {lab=trim3}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=p11 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 960 -20 0 0 {name=p12 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 960 20 0 0 {name=l11 lab=GND}
C {devices/gnd.sym} 1000 30 0 0 {name=l12 lab=GND}
C {devices/vcvs.sym} 1180 0 0 0 {name=Etrim4 value="\{floor(code/16)%2\}"}
N 1180 -80 1180 -30 {lab=trim4}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=p13 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=p14 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1140 20 0 0 {name=l13 lab=GND}
C {devices/gnd.sym} 1180 30 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 1340 0 0 0 {name=Visense value=0.5 savecurrent=false}
N 1340 -80 1340 -30 {lab=isense}
C {devices/lab_pin.sym} 1340 -80 0 0 {name=p15 sig_type=std_logic lab=isense}
C {devices/gnd.sym} 1340 30 0 0 {name=l15 lab=GND}
C {devices/vsource.sym} 1460 0 0 0 {name=Viref value=0.5 savecurrent=false}
N 1460 -80 1460 -30 {lab=iref}
C {devices/lab_pin.sym} 1460 -80 0 0 {name=p16 sig_type=std_logic lab=iref}
C {devices/gnd.sym} 1460 30 0 0 {name=l16 lab=GND}
C {devices/code_shown.sym} 0 -580 0 0 {name=SENSOR only_toplevel=true
format="tcleval( @value )"
value="
.include [file normalize $netlist_dir]/tsense.spice
xdut vdd vss en trim0 trim1 trim2 trim3 trim4 isense iref tsense
"}
C {devices/code_shown.sym} 0 -440 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $env(PDK_ROOT)/$env(PDK)/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $env(PDK_ROOT)/$env(PDK)/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $env(PDK_ROOT)/$env(PDK)/libs.tech/ngspice/models/cornerRES.lib res_typ
.control
pre_osdi $env(PDK_ROOT)/$env(PDK)/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $env(PDK_ROOT)/$env(PDK)/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $env(PDK_ROOT)/$env(PDK)/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc
"}
C {devices/code_shown.sym} 760 -580 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd=1.08 code=15
.temp 27
.nodeset v(xdut.vgs1)=0.42 v(xdut.top)=0.42 v(xdut.xreference.tail)=0.3
.control
set num_threads=1
optran 0 1 1 100n 200u 0
op
let ratio_low = i(Visense) / i(Viref)
let idd_low = -i(Vvdd)
let loop_low = v(xdut.top) - v(xdut.vgs1)
print ratio_low idd_low loop_low
set low = $curplot
alter Vvdd dc = 1.32
op
let ratio_high = i(Visense) / i(Viref)
let idd_high = -i(Vvdd)
let loop_high = v(xdut.top) - v(xdut.vgs1)
let change = 100 * (ratio_high / \{$low\}.ratio_low - 1)
print ratio_high idd_high loop_high change
.endc
"}
