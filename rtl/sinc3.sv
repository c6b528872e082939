// Sinc3 decimator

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

    // Every stage is 2 + 3 log2(256) bits wide, so a word of +-256^3 fits
    // and the integrators may wrap: each comb undoes the wrap of the one before.
    localparam int WIDTH = 26;
    localparam logic [1:0] UNSETTLED_WORDS = 2'd3;

    // Last count of a word for each osr code
    function automatic logic [7:0] last_count(input logic [1:0] code);
        case (code)
            2'b00:   return 8'd63;
            2'b10:   return 8'd255;
            default: return 8'd127;
        endcase
    endfunction

    // Sample the bitstream mid-cycle
    logic bs_sampled;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) bs_sampled <= 1'b0;
        else        bs_sampled <= bs;
    end

    // Integrators at the modulator clock
    logic signed [WIDTH-1:0] step;
    logic signed [WIDTH-1:0] integral1, integral2, integral3;

    assign step = bs_sampled ? WIDTH'(1) : -WIDTH'(1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral1 <= '0;
            integral2 <= '0;
            integral3 <= '0;
        end else begin
            integral1 <= integral1 + step;
            integral2 <= integral2 + integral1;
            integral3 <= integral3 + integral2;
        end
    end

    // Word boundary every R cycles
    // A new osr is taken at a boundary, so every word has one length.
    logic [7:0] count;
    logic [7:0] last;
    logic       boundary;
    logic       ratio_change;

    assign boundary     = (count == last);
    assign ratio_change = (last_count(osr) != last);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 8'd0;
            last  <= 8'd127;
            valid <= 1'b0;
        end else begin
            valid <= boundary;
            if (boundary) begin
                count <= 8'd0;
                last  <= last_count(osr);
            end else begin
                count <= count + 8'd1;
            end
        end
    end

    // Combs at the word rate
    logic                    word_clk;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;

    clock_gate word_gate (.clk(clk), .enable(boundary), .gated(word_clk));

    assign comb1 = integral3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
        end else begin
            delay1 <= integral3;
            delay2 <= comb1;
            delay3 <= comb2;
            data   <= comb3;
        end
    end

    // Flag the words once the filter holds only converted input
    // Shorted input, a change of range and a change of R each leave three
    // words that mix the old and new conditions.
    logic [1:0] unsettled;
    logic       settled_word;
    logic       lp_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            unsettled    <= UNSETTLED_WORDS;
            settled_word <= 1'b0;
            lp_seen      <= 1'b0;
        end else begin
            lp_seen <= lp;
            if (cal_short || lp != lp_seen) begin
                unsettled    <= UNSETTLED_WORDS;
                settled_word <= 1'b0;
            end else if (boundary) begin
                settled_word <= (unsettled == 2'd0);
                if (ratio_change)          unsettled <= UNSETTLED_WORDS;
                else if (unsettled != 2'd0) unsettled <= unsettled - 2'd1;
            end
        end
    end

    assign settled = settled_word & ~cal_short;

endmodule
