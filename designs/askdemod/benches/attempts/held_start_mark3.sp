* held_start_mark3: askdemod start-up study, held preset of bias, start_mark3 at 240 kb/s
* Written by designs/askdemod/benches/attempts/decks.py from tests/fixtures/start_mark3.txt; do not edit.

* ------------------------------------------------------------------------------
* Models and cell
* ------------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.include ../../../../build/spice/askdemod.spice

.param vdd   = 3.3
.param fc    = 1.356e+07
.param tbit  = 4.166666667e-06

* ------------------------------------------------------------------------------
* Supply, carrier and load
* ------------------------------------------------------------------------------

Vvdd  vdd  0  pwl(0 0 1u {vdd})

* Carrier peak amplitude: 2.8 V for a mark and 2.5 V for a space,
* stepped linearly over 100 ns from the start of each bit that changes.
Vamp  amp  0  pwl(
+ 0 2.8
+ 1.25e-05 2.8
+ 1.26e-05 2.5
+ 1.666666667e-05 2.5
+ 1.676666667e-05 2.8
+ 2.083333333e-05 2.8
+ 2.093333333e-05 2.5
+ 2.5e-05 2.5
+ 2.51e-05 2.8
+ 2.916666667e-05 2.8
+ 2.926666667e-05 2.5
+ 3.75e-05 2.5
+ 3.76e-05 2.8
+ 5.833333333e-05 2.8
+ 5.843333333e-05 2.5
+ 6.25e-05 2.5
+ 6.26e-05 2.8
+ )
Bcarrier  carrier  0  v = v(amp) * sin(2 * pi * fc * time)
Vin       carrier  in  0

Xdut   in out vdd 0 askdemod
Cload  out 0 100f

* ------------------------------------------------------------------------------
* Held preset of bias
* ------------------------------------------------------------------------------

.param preset = 1.0

Vpreset  preset   0  {preset}
* The switch opens as its control crosses 0.5 V, 0.5 ns after 3 us.
Vhold    hold     0  pwl(0 1 3u 1 3.001u 0)
Shold    preset   xdut.xshaper.bias  hold  0  preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=1k roff=1e15

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* KLU solves the extracted netlist a quarter faster than the default sparse
* solver, with the same figures to six digits at half the step.
.option klu

* A little damping of the trapezoidal rule, because the fast edges of OUT and
* drv otherwise ring from one point to the next.
.option xmu=0.3
.tran 5e-09 7.291666667e-05

* The cross-checks of the post script are measured in the control section,
* because a .meas line makes batch ngspice run the transient a second time.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 12
save v(out) v(vdd) i(vvdd) i(vin) v(xdut.xshaper.bias) v(xdut.xrectifier.nb)
run
wrdata link.txt v(out) v(vdd) i(vvdd) i(vin)
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran idd_meas avg i(vvdd) from=1.25e-05 to=6.666666667e-05
meas tran width_meas trig v(out) val=$&half rise=1 td=1.458333333e-05 targ v(out) val=$&half fall=1 td=1.458333333e-05
meas tran bias_200ns_v find v(xdut.xshaper.bias) at=200e-9
meas tran bias_3us_v find v(xdut.xshaper.bias) at=3e-6
meas tran nb_3us_v find v(xdut.xrectifier.nb) at=3e-6
meas tran bias_bit4_v find v(xdut.xshaper.bias) at=1.25e-05
.endc

.end
