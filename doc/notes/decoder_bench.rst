Decoder testbench and its planted fault
=======================================

Three failures were met while the decoder's testbench and its fault were built. Each is fixed in
benches/trim_decoder_tb.sv or tests/faults/decoder_wrong_tap.patch.

Unknown outputs read as unknown always. In Icarus 13, ``$isunknown`` of a concatenation of the
outputs returned 1 even when every bit was 0 or 1, so the first reset test failed on a good
netlist. The testbench now tests each output on its own.

An ungated tap can pass the reset test on the RTL. Icarus ignores a write at an unknown index, so
an RTL that writes ``tap[icpt]`` without gating it by en still reads every tap 0 while the codes
are x. The synthesised netlist carries the x through the kit's cell models, which is why the bench
runs both. The unit test's ungated decoder (tests/cases/trim_decoder_ungated.sv) writes the tap
as a shift instead, which Icarus does carry, and it fails 5123 checks (the 512 disabled vectors and
all 4611 reset checks).

The first wrong-tap fault could not be built. A patch that drove tap 18 from code 17 left tap 17
tied low, and scripts/json_to_spice.py refused the netlist, so the fault crashed instead of
failing the bench. The patch now swaps the decodes of codes 17 and 18, which builds and fails
logic_bench with 64 failures (32 in each run, in the CI run of commit 48fea04).
