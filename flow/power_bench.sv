// Activity bench of the digital top
`timescale 1ns / 1ps

module power_bench;

    localparam int MAX_BITS = 1 << 16;
    localparam int RESET_CYCLES = 16;
    localparam int CALIBRATION_CYCLES = 20896;
    localparam int LATE_CYCLES = 1024;

    // bs and the microcontroller's inputs change this long after the rising edge
    localparam real DRIVE_NS = 20.0;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               bs = 1'b0;
    logic               recal = 1'b0;
    logic [1:0]         osr = 2'b01;
    logic               lp = 1'b0;
    logic [4:0]         trim;
    logic               cal_short, cal_done, cal_sat, modulator_lp;
    logic signed [25:0] data;
    logic               valid, settled;

    logic bits [0:MAX_BITS-1];

    girdlesigma_digital dut (
        .clk(clk), .rst_n(rst_n), .bs(bs), .recal(recal), .osr(osr), .lp(lp),
        .trim(trim), .cal_short(cal_short), .cal_done(cal_done), .cal_sat(cal_sat),
        .modulator_lp(modulator_lp), .data(data), .valid(valid), .settled(settled)
    );

    real   period_ns;
    int    bit_count, window, lp_level, limit, cycle, done_cycle, words;
    string bits_path, vcd_path;
    bit    dump;

    // Wait until an absolute time on the picosecond grid
    // Every wait is taken from time zero, so that rounding of the period never adds up.
    task automatic wait_until(real instant);
        real target;
        target = $floor(instant * 1000.0 + 0.5) / 1000.0;
        if (target > $realtime)
            #(target - $realtime);
    endtask

    // Sample the outputs late in the cycle, when every gate has settled
    task automatic sample(int number);
        wait_until((number + 0.75) * period_ns);
        if (valid) begin
            words++;
            $display("word %0d %0d %0d %0d", number, data, settled, cal_short);
        end
    endtask

    // One clock cycle: rising edge, inputs, falling edge, then the sample
    task automatic clock_cycle(int number);
        wait_until(number * period_ns);
        clk = 1'b1;
        wait_until(number * period_ns + DRIVE_NS);
        if (number >= RESET_CYCLES) begin
            if (number - RESET_CYCLES >= bit_count)
                $fatal(1, "power_bench: the record ran out after %0d bits", bit_count);
            rst_n = 1'b1;
            bs = bits[number - RESET_CYCLES];
        end
        wait_until((number + 0.5) * period_ns);
        clk = 1'b0;
        sample(number);
    endtask

    initial begin
        // Take the plusargs
        if (!$value$plusargs("period_ns=%f", period_ns) || period_ns <= 2.0 * DRIVE_NS)
            $fatal(1, "power_bench: +period_ns=T is required, above %.1f ns", 2.0 * DRIVE_NS);
        if (!$value$plusargs("bits=%s", bits_path))
            $fatal(1, "power_bench: +bits=FILE is required");
        if (!$value$plusargs("bit_count=%d", bit_count) || bit_count < 1 || bit_count > MAX_BITS)
            $fatal(1, "power_bench: +bit_count=N is required, 1 to %0d", MAX_BITS);
        if (!$value$plusargs("window=%d", window) || window < 1)
            $fatal(1, "power_bench: +window=N is required");
        if (!$value$plusargs("lp=%d", lp_level))
            lp_level = 0;
        dump = $value$plusargs("vcd=%s", vcd_path);
        lp = lp_level[0];
        $readmemb(bits_path, bits, 0, bit_count - 1);
        $display("power_bench: period %.4f ns, lp %0d, osr %b, %0d bits, window %0d cycles",
                 period_ns, lp, osr, bit_count, window);

        // Reset, then calibrate until cal_done rises or is long overdue
        limit = RESET_CYCLES + CALIBRATION_CYCLES + LATE_CYCLES;
        done_cycle = -1;
        words = 0;
        for (cycle = 1; cycle <= limit && done_cycle < 0; cycle++) begin
            clock_cycle(cycle);
            if (cal_done === 1'b1)
                done_cycle = cycle - RESET_CYCLES;
        end
        if (done_cycle < 0) begin
            $display("power_bench: cal_done did not rise in %0d cycles", limit - RESET_CYCLES);
            $finish;
        end
        $display("cal_done_cycle = %0d", done_cycle);
        $display("trim = %0d", trim);
        $display("cal_sat = %0d", cal_sat);

        // Record the window from one rising edge to another
        // The last edge is the last change in the record, so that the record
        // spans exactly the window's cycles.
        wait_until(cycle * period_ns);
        if (dump) begin
            $dumpfile(vcd_path);
            $dumpvars(0, dut);
        end
        words = 0;
        repeat (window) begin
            clock_cycle(cycle);
            cycle++;
        end
        wait_until(cycle * period_ns);
        clk = 1'b1;
        if (dump)
            $dumpflush;
        $display("window_words = %0d", words);
        $display("window_cycles = %0d", window);
        $finish;
    end

endmodule
