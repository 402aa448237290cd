#!/bin/bash
# ==============================================================================
# envelope_levels.sh   steady env, bias and shaper on a constant carrier
# ==============================================================================
# Runs askdemod's schematic netlist on a constant 2.8 V (mark) and 2.5 V (space)
# carrier at each locked corner and prints the means over 26 us to 30 us.

set -e
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
root=$(cd "$(dirname "$0")/../../.." && pwd)
out=$root/build/envelope

# name, model section, temperature, supply
corners=("typ mos_tt 27 3.3" "ss_hot mos_ss 125 3.0" "ff_cold mos_ff -40 3.3" "sf_cold mos_sf -40 3.0"
         "fs_hot mos_fs 125 3.3")

for corner in "${corners[@]}"; do
  set -- $corner
  for peak in 2.8 2.5; do
    run=$out/${1}_$peak
    mkdir -p "$run"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/"
    cat > "$run/envelope.sp" <<DECK
* envelope: askdemod on a constant $peak V carrier at $1
.lib cornerMOShv.lib $2
.temp $3
.include $root/build/spice/askdemod.spice
Vvdd vdd 0 pwl(0 0 1u $4)
Bcarrier carrier 0 v = $peak * sin(2 * pi * 13.56e6 * time)
Vin carrier in 0
Xdut in out vdd 0 askdemod
Cload out 0 100f
.option xmu=0.3
.tran 2n 30u
.control
set num_threads = 1
run
meas tran env avg v(xdut.env) from=26u to=30u
meas tran bias avg v(xdut.xshaper.bias) from=26u to=30u
meas tran shaper avg v(xdut.shaper) from=26u to=30u
echo "$1 $peak \$&env \$&bias \$&shaper" > levels.txt
.endc
.end
DECK
    (cd "$run" && ngspice -b envelope.sp > envelope.log 2>&1) &
  done
  wait
done

echo "corner  carrier_V  env_V  bias_V  shaper_V"
for corner in "${corners[@]}"; do
  set -- $corner
  cat "$out/${1}_2.8/levels.txt" "$out/${1}_2.5/levels.txt"
done
