// Reset test of the digital top
`timescale 1ns / 1ps

module logic_reset;

    localparam real HALF_NS = 488.28125;
    localparam int  WIDTH = 37;

    logic               clk = 1'b0;
    logic               rst_n = 1'bx;
    logic               bs = 1'bx;
    logic               recal = 1'bx;
    logic [1:0]         osr = 2'bxx;
    logic               lp = 1'bx;
    logic [4:0]         trim;
    logic               cal_short, cal_done, cal_sat, modulator_lp;
    logic signed [25:0] data;
    logic               valid, settled;
    logic [WIDTH-1:0]   outputs;
    logic [WIDTH-1:0]   unknown = '0;

    girdlesigma_digital digital (
        .clk(clk), .rst_n(rst_n), .bs(bs), .recal(recal), .osr(osr), .lp(lp),
        .trim(trim), .cal_short(cal_short), .cal_done(cal_done), .cal_sat(cal_sat),
        .modulator_lp(modulator_lp), .data(data), .valid(valid), .settled(settled)
    );

    assign outputs = {trim, cal_short, cal_done, cal_sat, modulator_lp, data, valid, settled};

    // Note every output bit that is X or Z
    task automatic check(string moment);
        for (int index = 0; index < WIDTH; index++)
            if ($isunknown(outputs[index]))
                unknown[index] = 1'b1;
        $display("logic_reset: %s: trim %b cal_short %b cal_done %b cal_sat %b lp %b data %h valid %b settled %b",
                 moment, trim, cal_short, cal_done, cal_sat, modulator_lp, data, valid, settled);
    endtask

    // Toggle the clock a number of cycles
    task automatic cycles(int count);
        repeat (count) begin
            #(HALF_NS) clk = 1'b1;
            #(HALF_NS) clk = 1'b0;
        end
    endtask

    // Assert reset from an unknown level, as at power-up, with the inputs unknown
    initial begin
        rst_n = 1'b0;
        #1 check("reset asserted, no clock edge yet");
        cycles(4);
        check("four cycles in reset, the inputs unknown");

        // Release reset with the inputs defined
        bs = 1'b0;
        recal = 1'b0;
        osr = 2'b01;
        lp = 1'b0;
        cycles(1);
        #(HALF_NS / 2) rst_n = 1'b1;
        for (int cycle = 1; cycle <= 8; cycle++) begin
            cycles(1);
            check($sformatf("cycle %0d after release", cycle));
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
