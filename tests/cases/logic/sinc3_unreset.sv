// Decimator stand-in with four data bits left out of reset

module sinc3 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bs,
    input  logic [1:0]         osr,
    input  logic               cal_short,
    input  logic               lp,
    output logic signed [25:0] data,
    output logic               valid,
    output logic               settled
);

    logic [6:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count      <= 7'd0;
            data[25:4] <= '0;
            valid      <= 1'b0;
            settled    <= 1'b0;
        end else begin
            count <= count + 7'd1;
            valid <= (count == 7'd127);
            if (count == 7'd127) data <= {{25{bs}}, 1'b1};
        end
    end

endmodule
