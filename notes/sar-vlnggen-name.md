# SAR: d_cosim library built under an empty name

The first `make -f rtl/sar.mk sar-cosim` built the library as `build/sar/.so`, so the rename that followed
failed.

## Cause

ngspice's vlnggen script names its output after the first argument that ends in `.v`. With `.sv` sources
only, it found none and used an empty base name.

## Fix

The Makefile links `rtl/alrmix_sar_cosim.sv` into the build folder as `alrmix_sar_cosim.v`, passes it first
with `-sv` so that Verilator parses it as SystemVerilog, and checks that `alrmix_sar_cosim.so` exists, since
the script exits with status 0 even when the build fails.
