Clock gate named with a SystemVerilog keyword
=============================================

When the flow first took the digital top, synthesis stopped before any
mapping. Yosys's own Verilog reader could not parse the decimator's
``last_count`` function, which returns its value with ``return``. With the
flow set to read the sources through slang instead, elaboration failed at
``rtl/clock_gate.sv`` with "expected a declaration name" on the kit's
clock-gate cell.

The instance of sky130_fd_sc_hd__dlclkp_1 was named ``cell``, which is a
keyword of SystemVerilog's configurations. Verilator and Icarus never saw the
name, because they compile the latch model that stands in for the cell
outside synthesis.

The instance is now named ``icg``, and the flow reads the sources through
slang (``SYNTH_HDL_FRONTEND = slang``). Both clock gates then survive
synthesis, placement and clock tree synthesis as
``controller.sequence_gate.icg`` and ``decimator.word_gate.icg``.
