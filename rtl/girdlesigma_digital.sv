// girdlesigma digital top

module girdlesigma_digital (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bs,
    input  logic               recal,
    input  logic [1:0]         osr,
    input  logic               lp,
    output logic [4:0]         trim,
    output logic               cal_short,
    output logic               cal_done,
    output logic               cal_sat,
    output logic               modulator_lp,
    output logic signed [25:0] data,
    output logic               valid,
    output logic               settled
);

    cal_ctrl controller (
        .clk(clk), .rst_n(rst_n), .bs(bs), .recal(recal),
        .trim(trim), .cal_short(cal_short), .cal_done(cal_done), .cal_sat(cal_sat)
    );

    sinc3 decimator (
        .clk(clk), .rst_n(rst_n), .bs(bs), .osr(osr), .cal_short(cal_short), .lp(lp),
        .data(data), .valid(valid), .settled(settled)
    );

    // Register the range for the modulator's pin
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) modulator_lp <= 1'b0;
        else        modulator_lp <= lp;
    end

endmodule
