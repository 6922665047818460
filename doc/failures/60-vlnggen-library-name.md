# vlnggen and SystemVerilog sources

**Seen.** `ngspice vlnggen -- --top-module tally_logic_cosim rtl/*.sv`, run by hand in a scratch folder, wrote
the library as `.so` beside a folder `_obj_dir`. The script names its output after the first argument that ends in
`.v`, and a `.sv` file does not. It also ends with `quit` after a failed Verilator step, so ngspice exits 0 and a
stale library would be loaded.

**Cause.** vlnggen is written for `.v` sources and reports failures only on its console.

**Fix.** `bench/cosim.py` runs the same steps itself: Verilator on `rtl/`, the port headers taken from `Vlng.h`,
Verilator again with ngspice's `verilator_shim.cpp` and `verilator_main.cpp`, then `g++ --shared`. The library is
`build/cosim/tally_logic_cosim.so`, every step's exit code is checked, and the old library is removed before a
rebuild.

**Shown by.** `python3 bench/cosim.py build` builds and `python3 bench/cosim.py smoke` prints `cosim_ok = 1`. A
copy of `rtl/` with a garbage line in `tally_sync.sv` makes the build stop with Verilator's error and exit 1.
