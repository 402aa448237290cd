* run at tt, 3.3 V, 27 C: a deck without the bench's run section
.option seed=1
.include cells.spice
Xdut   in out vdd 0 askdemod
.tran 5e-09 0.00026875
.end
