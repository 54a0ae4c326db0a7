# logic: d_cosim port vectors wider than 32 bits are corrupted

## Seen
The plan asks for one input vector and one output vector on the co-simulated top
(`balro_cosim`). balro_ctrl has 43 input bits and 38 output bits. A 40-bit test top built with
ngspice 45's script (`ngspice vlnggen wide.v`, module `wide (input logic [39:0] in_i, output
logic [15:0] out_o)`, `assign out_o = {in_i[7:0], in_i[39:32]};`), driven in a plain deck with
in_i[39] and in_i[0] high through adc_bridges and read through dac_bridges after 1 ns:
`a8_end = 0.7` (in_i[0] arrives) but `a7_end = 0` (in_i[39] is lost; expected 0.7).

## Cause
The Verilator shim that vlnggen compiles in (scripts/src/verilator_shim.cpp of the ngspice
install) sets and reads port bits with `1 << bit` on an int, so any bit at position 32 or
above is wrong (the port is a 64-bit member, `VL_DATA(64,in_i,39,0)`). Separately, the
generated C++ header lists the top's ports sorted by C type (8-, 16-, 32-, 64-bit) and keeps
the source order only within one type, so several ports of mixed widths come out in an order
that the SPICE instance cannot guess.

## Fix
`balro_cosim` has two input vectors (`loop_i[21:0]`, `bus_i[20:0]`) and two output vectors
(`loop_o[17:0]`, `bus_o[19:0]`), each 17 to 32 bits wide, so all four are the same C type
(uint32) and stay in source order. The SPICE instance still has one input bracket and one
output bracket (d_cosim numbers the bits across the ports in header order, MSB first within
each). `make cosim` reads the generated `inputs.h` / `outputs.h` after every build and fails if
the order or widths change. Run: `make cosim`, then `ngspice -b bench/cosim_smoke.sp` from
the project root (`smoke_failures = 0`).

## Also met
`vlnggen` names its library after the first `*.v` argument; with `*.sv` sources only it writes
a library called `.so` (and `_obj_dir`) in the working folder. The rule in `rtl/rtl.mk` renames
it to `build/cosim/balro_cosim.so`. ngspice exits 0 when Verilator or g++ fail, so the rule
checks that the library exists rather than the exit code.
