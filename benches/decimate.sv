// Sinc3 decimator driven from a stimulus file
`timescale 1ns / 1ps

module decimate;

    localparam real PERIOD_NS = 976.5625;
    localparam real INPUT_DELAY_NS = 1.0;
    localparam real BS_DELAY_NS = 50.0;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               bs = 1'b0;
    logic [1:0]         osr = 2'b01;
    logic               cal_short = 1'b0;
    logic               lp = 1'b0;
    logic signed [25:0] data;
    logic               valid, settled;
    int                 cycle = 0;

    sinc3 decimator (
        .clk(clk), .rst_n(rst_n), .bs(bs), .osr(osr), .cal_short(cal_short), .lp(lp),
        .data(data), .valid(valid), .settled(settled)
    );

    // wait until a time given in ns
    task automatic wait_until(real instant);
        #(instant - $realtime);
    endtask

    initial begin
        string in_path, out_path;
        int    stimulus, words, fields;
        int    rst_value, short_value, lp_value, osr_value, bs_value;

        if (!$value$plusargs("in=%s", in_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "decimate: +in=STIMULUS and +out=WORDS are required");
        stimulus = $fopen(in_path, "r");
        if (stimulus == 0)
            $fatal(1, "decimate: cannot read %s", in_path);
        words = $fopen(out_path, "w");
        if (words == 0)
            $fatal(1, "decimate: cannot write %s", out_path);

        // Run one cycle a line: rst_n cal_short lp osr bs
        // Levels change just after the rising edge, bs by the comparator's
        // delay, and the outputs are read just before the next rising edge.
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%d %d %d %d %d\n", rst_value, short_value, lp_value, osr_value, bs_value);
            if (fields <= 0)
                break;
            if (fields != 5 || rst_value > 1 || short_value > 1 || lp_value > 1 || osr_value > 3 || bs_value > 1
                || rst_value < 0 || short_value < 0 || lp_value < 0 || osr_value < 0 || bs_value < 0)
                $fatal(1, "decimate: line %0d of %s is not 'rst_n cal_short lp osr bs'", cycle + 1, in_path);

            wait_until((cycle + 0.5) * PERIOD_NS);
            clk = 1'b1;
            wait_until((cycle + 0.5) * PERIOD_NS + INPUT_DELAY_NS);
            rst_n = rst_value[0];
            cal_short = short_value[0];
            lp = lp_value[0];
            osr = osr_value[1:0];
            wait_until((cycle + 0.5) * PERIOD_NS + BS_DELAY_NS);
            bs = bs_value[0];
            wait_until((cycle + 1.0) * PERIOD_NS);
            clk = 1'b0;
            wait_until((cycle + 1.5) * PERIOD_NS - INPUT_DELAY_NS);
            $fdisplay(words, "%0d %0d %0d", valid, data, settled);
            cycle++;
        end

        $fclose(stimulus);
        $fclose(words);
        $display("decimate: %0d cycles", cycle);
        $finish;
    end

endmodule
