// Offset calibration controller

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bs,
    input  logic       recal,
    output logic [4:0] trim,
    output logic       cal_short,
    output logic       cal_done,
    output logic       cal_sat
);

    localparam logic [12:0] SETTLE_LAST = 13'd255;
    localparam logic [12:0] DISCARD     = 13'd32;
    localparam logic [12:0] STEP_LAST   = 13'd4127;
    localparam logic [12:0] HALF        = 13'd2048;
    localparam logic [4:0]  MID_CODE    = 5'd16;

    localparam logic [1:0] SETTLE = 2'd0;
    localparam logic [1:0] SEARCH = 2'd1;
    localparam logic [1:0] DONE   = 2'd2;

    logic [1:0]  state;
    logic [12:0] cycle;
    logic [2:0]  bit_index;
    logic [4:0]  kept;
    logic        any_kept;
    logic [12:0] ones;
    logic [12:0] count_kept;
    logic [12:0] count_rejected;
    logic [12:0] count_two;
    logic        bs_sampled;
    logic [2:0]  recal_sync;

    // Stop the sequence's clock once calibrated
    // recal's synchroniser stays on the free clock, and its edge opens the
    // gate for the cycle that restarts the sequence.
    logic sequence_clk;
    logic restart;

    clock_gate sequence_gate (.clk(clk), .enable(!cal_done || restart), .gated(sequence_clk));

    // Sample the bitstream mid-cycle
    // bs changes just after the rising edge and has settled by the falling one
    // at every corner, so it is taken there.
    always_ff @(negedge sequence_clk or negedge rst_n) begin
        if (!rst_n) bs_sampled <= 1'b0;
        else        bs_sampled <= bs;
    end

    // Synchronise recal and find its rising edge
    // The register chain resets high, so a recal that is already high at
    // reset does not restart the sequence once reset is released.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) recal_sync <= 3'b111;
        else        recal_sync <= {recal_sync[1:0], recal};
    end

    assign restart = recal_sync[1] & ~recal_sync[2];

    // Count of the step, including the bit sampled in its last cycle
    logic        counting;
    logic [12:0] count;
    logic        keep;
    logic [4:0]  trial_bit;

    assign counting  = (cycle >= DISCARD);
    assign count     = ones + {12'd0, bs_sampled & counting};
    assign keep      = (count > HALF);
    assign trial_bit = 5'd1 << bit_index;

    // Choose between the last kept code and the one above it
    // Code k + 1 is taken only when its count lies strictly nearer 2048, so a
    // tie keeps k. With no trial kept, code 0 was never counted, and its count
    // is extrapolated from codes 1 and 2. An end saturates only when its count
    // lies strictly beyond 2048, the same rule at both ends.
    logic [4:0]  final_kept;
    logic [12:0] final_count_kept;
    logic [12:0] final_count_rejected;
    logic [14:0] estimate_zero;
    logic [14:0] above;
    logic [14:0] below;
    logic [4:0]  chosen;
    logic        saturated;

    always_comb begin
        final_kept           = keep ? (kept | trial_bit) : kept;
        final_count_kept     = keep ? count : count_kept;
        final_count_rejected = keep ? count_rejected : count;
        estimate_zero        = {1'b0, final_count_rejected, 1'b0} - {2'b00, count_two};
        below                = {2'b00, HALF} - {2'b00, final_count_rejected};

        if (any_kept || keep) above = {2'b00, final_count_kept} - {2'b00, HALF};
        else                  above = estimate_zero - {2'b00, HALF};

        chosen    = final_kept;
        saturated = 1'b0;
        if (final_kept == 5'd31) begin
            saturated = 1'b1;
        end else if (!(any_kept || keep) && ($signed(estimate_zero) < $signed({2'b00, HALF}))) begin
            saturated = 1'b1;
        end else if (below < above) begin
            chosen = final_kept + 5'd1;
        end
    end

    // Sequence
    always_ff @(posedge sequence_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= SETTLE;
            cycle          <= 13'd0;
            bit_index      <= 3'd4;
            kept           <= 5'd0;
            any_kept       <= 1'b0;
            ones           <= 13'd0;
            count_kept     <= 13'd0;
            count_rejected <= 13'd0;
            count_two      <= 13'd0;
            trim           <= MID_CODE;
            cal_short      <= 1'b1;
            cal_done       <= 1'b0;
            cal_sat        <= 1'b0;
        end else if (restart) begin
            state          <= SETTLE;
            cycle          <= 13'd0;
            bit_index      <= 3'd4;
            kept           <= 5'd0;
            any_kept       <= 1'b0;
            ones           <= 13'd0;
            count_kept     <= 13'd0;
            count_rejected <= 13'd0;
            count_two      <= 13'd0;
            trim           <= MID_CODE;
            cal_short      <= 1'b1;
            cal_done       <= 1'b0;
            cal_sat        <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (cycle == SETTLE_LAST) begin
                        state <= SEARCH;
                        cycle <= 13'd0;
                    end else begin
                        cycle <= cycle + 13'd1;
                    end
                end

                SEARCH: begin
                    if (cycle != STEP_LAST) begin
                        cycle <= cycle + 13'd1;
                        ones  <= count;
                    end else begin
                        cycle <= 13'd0;
                        ones  <= 13'd0;
                        kept  <= final_kept;

                        // Keep the counts the final choice needs
                        if (keep) begin
                            any_kept   <= 1'b1;
                            count_kept <= count;
                        end else begin
                            count_rejected <= count;
                        end
                        if (bit_index == 3'd1) count_two <= count;

                        // Try the next bit, or hold the chosen code
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            trim      <= final_kept | (trial_bit >> 1);
                        end else begin
                            state     <= DONE;
                            trim      <= chosen;
                            cal_short <= 1'b0;
                            cal_done  <= 1'b1;
                            cal_sat   <= saturated;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
