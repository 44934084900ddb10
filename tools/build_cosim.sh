#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
mkdir -p "$out"
cd "$out"
rm -rf _obj_dir .so dalsine_cosim.so

# vlnggen names its output after a .v source only, so with .sv sources it
# writes .so and _obj_dir. The -- keeps ngspice from taking Verilator's options.
ngspice vlnggen -- --top-module dalsine_cosim -Wall \
    "$root/rtl/dalsine_cosim.sv" \
    "$root/rtl/dalsine_logic.sv" \
    "$root/rtl/dalsine_search.sv" \
    "$root/rtl/dalsine_decode.sv" \
    "$root/rtl/dalsine_sync.sv" > vlnggen.log 2>&1 || true

if [ ! -f .so ]; then
    cat vlnggen.log >&2
    echo "build_cosim: vlnggen made no library, see $out/vlnggen.log" >&2
    exit 1
fi
mv .so dalsine_cosim.so

# d_cosim maps nodes to bits in this order, so a reordered port list must stop the build
expected_in='VL_DATA(,din,20,0)'
expected_out='VL_DATA(,dout0,31,0) VL_DATA(,dout1,31,0) VL_DATA(,dout2,31,0) VL_DATA(,dout3,31,0) VL_DATA(,dout4,20,0)'
found_in=$(grep '^VL_DATA' _obj_dir/inputs.h | tr '\n' ' ' | sed 's/ $//')
found_out=$(grep '^VL_DATA' _obj_dir/outputs.h | tr '\n' ' ' | sed 's/ $//')
if [ "$found_in" != "$expected_in" ] || [ "$found_out" != "$expected_out" ]; then
    echo "build_cosim: unexpected port order: $found_in / $found_out" >&2
    rm -f dalsine_cosim.so
    exit 1
fi
echo "build_cosim: $out/dalsine_cosim.so"
