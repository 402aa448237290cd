* run at tt, 3.3 V, 27 C: a signoff deck cut to its frame
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.option seed=1
.temp 27
.param vdd=3.3
.include cells.spice
Vvdd  vdd  0  pwl(0 0 1u {vdd})
Xdut   in out vdd 0 askdemod
.option klu
.option xmu=0.3
.tran 5e-09 0.00026875
.control
run
.endc
.param vdd=3.3
.end
