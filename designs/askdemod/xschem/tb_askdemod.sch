v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_askdemod   interactive transient of askdemod} -340 -300 0 0 0.5 0.5 {}
N -300 -220 -300 -190 {lab=vdd}
N -300 -130 -300 -100 {lab=GND}
N 200 -110 200 -80 {lab=vdd}
N 200 80 200 110 {lab=GND}
N 70 0 100 0 {lab=in}
N -100 0 10 0 {lab=src}
N -100 0 -100 30 {lab=src}
N -100 90 -100 110 {lab=GND}
N -300 0 -300 30 {lab=amp}
N -300 90 -300 110 {lab=GND}
N 300 0 400 0 {lab=out}
N 400 0 400 30 {lab=out}
N 400 90 400 110 {lab=GND}
C {askdemod.sym} 200 0 0 0 {name=Xdut}
C {devices/vsource.sym} -300 -160 0 0 {name=Vvdd value="pwl(0 0 1u \{vdd\})"}
C {devices/vsource.sym} 40 0 3 0 {name=Vin value=0}
C {devices/bsource.sym} -100 60 0 0 {name=Bin VAR=V FUNC="v(amp)*sin(2*pi*13.56e6*time)"}
C {devices/vsource.sym} -300 60 0 0 {name=Vamp value="pwl(0 \{ahigh\} 12.5u \{ahigh\} 12.6u \{alow\} 25u \{alow\} 25.1u \{ahigh\})"}
C {devices/capa.sym} 400 60 0 0 {name=Cload value=100f}
C {devices/lab_pin.sym} -300 -220 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -110 3 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 0 1 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -300 0 3 0 {name=l4 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 400 0 3 0 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -50 0 1 0 {name=l6 sig_type=std_logic lab=src}
C {devices/gnd.sym} -300 -100 0 0 {name=l7 lab=GND}
C {devices/gnd.sym} 200 110 0 0 {name=l8 lab=GND}
C {devices/gnd.sym} -100 110 0 0 {name=l9 lab=GND}
C {devices/gnd.sym} -300 110 0 0 {name=l10 lab=GND}
C {devices/gnd.sym} 400 110 0 0 {name=l11 lab=GND}
C {devices/code_shown.sym} -340 200 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value=".lib cornerMOShv.lib mos_tt"}
C {devices/code_shown.sym} 100 200 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd=3.3 ahigh=2.8 alow=2.5
.control
save all
tran 5n 40u
write tb_askdemod.raw
.endc
"}
