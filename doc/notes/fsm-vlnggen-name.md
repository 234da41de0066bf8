# vlnggen output name with .sv sources

`ngspice vlnggen` names the library and its object folder after the first argument that ends in `.v`. With only `.sv` files it found no name and wrote a hidden `.so` and a folder `_obj_dir`. The `cosim` target now passes the wrapper through a link named `ibaref_trim_cosim.v`, which gives `ibaref_trim_cosim.so`. Verilator reads every file as SystemVerilog by default, so the extension does not change the language.

The script also stops when the working folder holds an `inputs.h`, which it warns a failed build can leave behind, so the target empties `build/cosim` first.
