v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {askdemod_driver   inner rails, Schmitt inverter and protected output} -320 -260 0 0 0.5 0.5 {}
N -50 -100 -20 -100 {lab=vssi}
N 20 -160 20 -130 {lab=vdd}
N 20 -70 20 -40 {lab=vddi}
N 20 -100 50 -100 {lab=vdd}
N 170 -100 200 -100 {lab=vssi}
N 240 -160 240 -130 {lab=vddi}
N 240 -70 240 -40 {lab=vssi}
N 240 -100 270 -100 {lab=vddi}
N 390 -100 420 -100 {lab=vddi}
N 460 -160 460 -130 {lab=vssi}
N 460 -70 460 -40 {lab=vss}
N 460 -100 490 -100 {lab=vss}
N 610 -100 640 -100 {lab=shaper}
N 680 -160 680 -130 {lab=vddi}
N 680 -70 680 -40 {lab=p1}
N 680 -100 710 -100 {lab=vddi}
N 830 -100 860 -100 {lab=shaper}
N 900 -160 900 -130 {lab=p1}
N 900 -70 900 -40 {lab=drv}
N 900 -100 930 -100 {lab=vddi}
N 1050 -100 1080 -100 {lab=drv}
N 1120 -160 1120 -130 {lab=p1}
N 1120 -70 1120 -40 {lab=vss}
N 1120 -100 1150 -100 {lab=vddi}
N -50 160 -20 160 {lab=shaper}
N 20 100 20 130 {lab=drv}
N 20 190 20 220 {lab=vss}
N 20 160 50 160 {lab=vss}
N 170 160 200 160 {lab=p1}
N 240 100 240 130 {lab=vdd}
N 240 190 240 220 {lab=pm}
N 240 160 270 160 {lab=vdd}
N 390 160 420 160 {lab=vssi}
N 460 100 460 130 {lab=pm}
N 460 190 460 220 {lab=out}
N 460 160 490 160 {lab=vdd}
N 610 160 640 160 {lab=vddi}
N 680 100 680 130 {lab=out}
N 680 190 680 220 {lab=nm}
N 680 160 710 160 {lab=vss}
N 830 160 860 160 {lab=drv}
N 900 100 900 130 {lab=nm}
N 900 190 900 220 {lab=vss}
N 900 160 930 160 {lab=vss}
C {devices/ipin.sym} -300 -140 0 0 {name=p1 lab=shaper}
C {devices/opin.sym} -260 -100 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -260 -60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -260 -20 0 0 {name=p4 lab=vss}
C {devices/opin.sym} -260 20 0 0 {name=p5 lab=vssi}
C {devices/lab_pin.sym} -50 -100 0 0 {name=l1 sig_type=std_logic lab=vssi}
C {devices/lab_pin.sym} 20 -160 3 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -40 1 0 {name=l3 sig_type=std_logic lab=vddi}
C {devices/lab_pin.sym} 50 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MRP
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -100 0 0 {name=l5 sig_type=std_logic lab=vssi}
C {devices/lab_pin.sym} 240 -160 3 0 {name=l6 sig_type=std_logic lab=vddi}
C {devices/lab_pin.sym} 240 -40 1 0 {name=l7 sig_type=std_logic lab=vssi}
C {devices/lab_pin.sym} 270 -100 0 1 {name=l8 sig_type=std_logic lab=vddi}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -100 0 0 {name=MB
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 390 -100 0 0 {name=l9 sig_type=std_logic lab=vddi}
C {devices/lab_pin.sym} 460 -160 3 0 {name=l10 sig_type=std_logic lab=vssi}
C {devices/lab_pin.sym} 460 -40 1 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 490 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -100 0 0 {name=MRN
l=2.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 -100 0 0 {name=l13 sig_type=std_logic lab=shaper}
C {devices/lab_pin.sym} 680 -160 3 0 {name=l14 sig_type=std_logic lab=vddi}
C {devices/lab_pin.sym} 680 -40 1 0 {name=l15 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 710 -100 0 1 {name=l16 sig_type=std_logic lab=vddi}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -100 0 0 {name=MP1
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 830 -100 0 0 {name=l17 sig_type=std_logic lab=shaper}
C {devices/lab_pin.sym} 900 -160 3 0 {name=l18 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 900 -40 1 0 {name=l19 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 930 -100 0 1 {name=l20 sig_type=std_logic lab=vddi}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -100 0 0 {name=MP2
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 -100 0 0 {name=l21 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 1120 -160 3 0 {name=l22 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1120 -40 1 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 -100 0 1 {name=l24 sig_type=std_logic lab=vddi}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 0 {name=MPF
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -50 160 0 0 {name=l25 sig_type=std_logic lab=shaper}
C {devices/lab_pin.sym} 20 100 3 0 {name=l26 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 20 220 1 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 50 160 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MN1
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 160 0 0 {name=l29 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 240 100 3 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 220 1 0 {name=l31 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 270 160 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 160 0 0 {name=MP3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 390 160 0 0 {name=l33 sig_type=std_logic lab=vssi}
C {devices/lab_pin.sym} 460 100 3 0 {name=l34 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 460 220 1 0 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 490 160 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 160 0 0 {name=MP4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 160 0 0 {name=l37 sig_type=std_logic lab=vddi}
C {devices/lab_pin.sym} 680 100 3 0 {name=l38 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 220 1 0 {name=l39 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 710 160 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 160 0 0 {name=MN4
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 830 160 0 0 {name=l41 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 900 100 3 0 {name=l42 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 900 220 1 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 160 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 160 0 0 {name=MN3
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
