// Clock gate

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    // Latch the enable while the clock is low, as the kit's cell does
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated = clk & enable_latched;
`endif

endmodule
