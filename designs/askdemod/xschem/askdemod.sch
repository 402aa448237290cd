v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {askdemod   self-sampled ASK demodulator} -320 -260 0 0 0.5 0.5 {}
N -130 0 -100 0 {lab=in}
N 100 0 130 0 {lab=env}
N 0 -110 0 -80 {lab=vdd}
N 0 80 0 110 {lab=vss}
N 190 0 220 0 {lab=env}
N 420 0 450 0 {lab=shaper}
N 320 -110 320 -80 {lab=vdd}
N 320 80 320 110 {lab=vss}
N 510 0 540 0 {lab=shaper}
N 740 0 770 0 {lab=out}
N 640 -110 640 -80 {lab=vdd}
N 640 80 640 110 {lab=vss}
N 40 80 40 110 {lab=vssi}
N 680 80 680 110 {lab=vssi}
C {devices/ipin.sym} -300 -140 0 0 {name=p1 lab=in}
C {devices/opin.sym} -260 -100 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -260 -60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -260 -20 0 0 {name=p4 lab=vss}
C {devices/lab_pin.sym} -130 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 130 0 0 1 {name=l2 sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 0 -110 3 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 110 1 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 110 1 0 {name=l13 sig_type=std_logic lab=vssi}
C {askdemod_rectifier.sym} 0 0 0 0 {name=Xrectifier}
C {devices/lab_pin.sym} 190 0 0 0 {name=l5 sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 450 0 0 1 {name=l6 sig_type=std_logic lab=shaper}
C {devices/lab_pin.sym} 320 -110 3 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 110 1 0 {name=l8 sig_type=std_logic lab=vss}
C {askdemod_shaper.sym} 320 0 0 0 {name=Xshaper}
C {devices/lab_pin.sym} 510 0 0 0 {name=l9 sig_type=std_logic lab=shaper}
C {devices/lab_pin.sym} 770 0 0 1 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 640 -110 3 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 110 1 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 110 1 0 {name=l14 sig_type=std_logic lab=vssi}
C {askdemod_driver.sym} 640 0 0 0 {name=Xdriver}
