// Real-number model of girdlesigma
`timescale 1ns / 1ps

module girdlesigma_model (
    input  logic       clk,        // 1.024 MHz, high is phase 1 (sampling), low is phase 2 (integration)
    input  logic       rst,        // high clears both integrators (x1 = x2 = 0)
    input  logic       cal_short,  // high: the differential input is taken as exactly zero
    input  logic [4:0] trim,       // trim code, 16 is zero trim
    input  real        vin,        // differential input inp - inn, volts
    output logic       bs,         // bitstream, 1 = y = +1 (the DAC subtracts +vref in the next phase 2)
    output real        x1,         // first integrator's differential output, volts
    output real        x2,         // second integrator's differential output, volts
    output real        offset      // offset added to the input at the present trim code, volts (offset1 + trim part)
);

    localparam int COUNT = 32;
    localparam logic [4:0] TRIM_MID = 5'd16;

    // parameter names, in the order of the variables below
    string names [COUNT] = '{
        "vref", "b1", "c2", "a2",
        "gain1", "gain2", "slew1", "slew2", "tau1", "tau2", "t_integrate",
        "offset1", "offset2", "offset_cmp", "hysteresis",
        "trim_bit0", "trim_bit1", "trim_bit2", "trim_bit3", "trim_bit4",
        "noise1_white", "noise1_flicker", "noise1_exponent",
        "noise2_white", "noise2_flicker", "noise2_exponent",
        "ktc1", "ktc2", "clock", "noise_floor_hz", "sampled1", "sampled2"
    };

    real vref, b1, c2, a2;
    real gain1, gain2, slew1, slew2, tau1, tau2, t_integrate;
    real offset1, offset2, offset_cmp, hysteresis;
    real trim_bit [5];
    real noise1_white, noise1_flicker, noise1_exponent;
    real noise2_white, noise2_flicker, noise2_exponent;
    real ktc1, ktc2, clock, noise_floor_hz;
    real sampled1, sampled2;

    logic [63:0] seed = 64'd1;
    logic        noise_on = 1'b1;
    bit          loaded = 1'b0;

    // loop state and noise
    int  y;
    real noise1, noise2;

    initial begin
        y = -1;
        bs = 1'b0;
        x1 = 0.0;
        x2 = 0.0;
        load_parameters();
    end

    // Parameters

    // Compare character codes, because Icarus reads "\r" as a plain r.
    function automatic bit is_space(byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    // check a decimal number: sign, digits, point, exponent
    function automatic bit is_number(string text);
        int position = 0;
        int digits = 0;
        if (text.len() == 0)
            return 0;
        if (text[0] == "+" || text[0] == "-")
            position++;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            digits = 0;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return position == text.len();
    endfunction

    function automatic bit is_whole(string text);
        if (text.len() == 0)
            return 0;
        for (int position = 0; position < text.len(); position++)
            if (text[position] < "0" || text[position] > "9")
                return 0;
        return 1;
    endfunction

    function automatic int index_of(string name);
        for (int index = 0; index < COUNT; index++)
            if (names[index] == name)
                return index;
        return -1;
    endfunction

    task automatic load_parameters();
        real   setting [COUNT];
        bit    given [COUNT];
        string path, line, text, words [3];
        int    file, count, start, index, line_number, number;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: +params=FILE is required");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        for (index = 0; index < COUNT; index++)
            given[index] = 0;

        // split each line into words, up to a comment
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            count = 0;
            start = -1;
            for (int position = 0; position <= line.len(); position++) begin
                if (position == line.len() || line[position] == "#" || is_space(line[position])) begin
                    if (start >= 0) begin
                        if (count == 3)
                            $fatal(1, "model: %s line %0d: more than a name and a value", path, line_number);
                        words[count] = line.substr(start, position - 1);
                        count++;
                        start = -1;
                    end
                    if (position < line.len() && line[position] == "#")
                        break;
                end else if (start < 0) begin
                    start = position;
                end
            end
            if (count == 0)
                continue;

            // take the name and its value
            if (count != 2)
                $fatal(1, "model: %s line %0d: expected a name and a value", path, line_number);
            index = index_of(words[0]);
            if (index < 0)
                $fatal(1, "model: %s line %0d: unknown parameter %s", path, line_number, words[0]);
            if (given[index])
                $fatal(1, "model: %s line %0d: %s is given twice", path, line_number, words[0]);
            // copy the word first, because Icarus fails on a method of an array element
            text = words[1];
            if (!is_number(text))
                $fatal(1, "model: %s line %0d: %s is not a number", path, line_number, text);
            setting[index] = text.atoreal();
            given[index] = 1;
        end
        $fclose(file);

        for (index = 0; index < COUNT; index++)
            if (!given[index])
                $fatal(1, "model: %s does not give %s", path, names[index]);

        // apply plusarg overrides
        for (index = 0; index < COUNT; index++) begin
            if ($value$plusargs({names[index], "=%s"}, text)) begin
                if (!is_number(text))
                    $fatal(1, "model: +%s=%s is not a number", names[index], text);
                setting[index] = text.atoreal();
            end
        end
        if ($value$plusargs("seed=%s", text)) begin
            if (!is_whole(text) || text.len() > 9)
                $fatal(1, "model: +seed=%s is not a whole number", text);
            number = text.atoi();
            seed = {32'd0, number};
        end
        if ($value$plusargs("noise=%s", text)) begin
            if (text != "0" && text != "1")
                $fatal(1, "model: +noise=%s must be 0 or 1", text);
            noise_on = text == "1";
        end

        vref = setting[0];
        b1 = setting[1];
        c2 = setting[2];
        a2 = setting[3];
        gain1 = setting[4];
        gain2 = setting[5];
        slew1 = setting[6];
        slew2 = setting[7];
        tau1 = setting[8];
        tau2 = setting[9];
        t_integrate = setting[10];
        offset1 = setting[11];
        offset2 = setting[12];
        offset_cmp = setting[13];
        hysteresis = setting[14];
        for (int k = 0; k < 5; k++)
            trim_bit[k] = setting[15 + k];
        noise1_white = setting[20];
        noise1_flicker = setting[21];
        noise1_exponent = setting[22];
        noise2_white = setting[23];
        noise2_flicker = setting[24];
        noise2_exponent = setting[25];
        ktc1 = setting[26];
        ktc2 = setting[27];
        clock = setting[28];
        noise_floor_hz = setting[29];
        sampled1 = setting[30];
        sampled2 = setting[31];
        check_parameters(path);
        loaded = 1'b1;
    endtask

    task automatic check_parameters(string path);
        if (vref <= 0 || b1 <= 0 || c2 <= 0 || a2 <= 0)
            $fatal(1, "model: %s: vref, b1, c2 and a2 must be positive", path);
        if (gain1 <= 0 || gain2 <= 0 || slew1 <= 0 || slew2 <= 0 || tau1 <= 0 || tau2 <= 0 || t_integrate <= 0)
            $fatal(1, "model: %s: gains, slew rates, time constants and t_integrate must be positive", path);
        if (noise1_white < 0 || noise1_flicker < 0 || noise2_white < 0 || noise2_flicker < 0 || ktc1 < 0 || ktc2 < 0
                || sampled1 < 0 || sampled2 < 0)
            $fatal(1, "model: %s: noise densities and variances must not be negative", path);
        if (noise1_exponent <= 0 || noise1_exponent >= 2 || noise2_exponent <= 0 || noise2_exponent >= 2)
            $fatal(1, "model: %s: flicker exponents must lie between 0 and 2", path);
        if (clock <= 0 || noise_floor_hz <= 0 || noise_floor_hz >= clock / 2)
            $fatal(1, "model: %s: noise_floor_hz must lie between 0 and clock/2", path);
    endtask

    // Noise sources

    girdlesigma_noise noise_first (
        .clk(clk), .enable(noise_on), .seed(seed ^ 64'h5DEECE66D),
        .white(noise1_white), .flicker(noise1_flicker), .exponent(noise1_exponent), .sampled(ktc1 + sampled1),
        .clock(clock), .floor_hz(noise_floor_hz), .value(noise1)
    );

    girdlesigma_noise noise_second (
        .clk(clk), .enable(noise_on), .seed(seed ^ 64'hB5297A4D3F84D5B5),
        .white(noise2_white), .flicker(noise2_flicker), .exponent(noise2_exponent), .sampled(ktc2 + sampled2),
        .clock(clock), .floor_hz(noise_floor_hz), .value(noise2)
    );

    // Loop equations

    // offset added to the input at a trim code
    function automatic real offset_at(logic [4:0] code);
        real total = offset1;
        for (int k = 0; k < 5; k++)
            total += (real'(code[k]) - real'(TRIM_MID[k])) * trim_bit[k];
        return total;
    endfunction

    // settle a step: slew at full rate, then linear with tau
    function automatic real settled(real step, real slew, real tau);
        real size = step < 0 ? -step : step;
        real direction = step < 0 ? -1.0 : 1.0;
        real slewing;
        if (size <= slew * tau)
            return step * (1.0 - $exp(-t_integrate / tau));
        slewing = size / slew - tau;
        if (slewing >= t_integrate)
            return direction * slew * t_integrate;
        return step - direction * slew * tau * $exp(-(t_integrate - slewing) / tau);
    endfunction

    // one integration with finite gain
    // Charge on Ci is conserved with the summing node at -vout/gain, so the
    // old output leaks and the step shrinks by the feedback factor
    // 1 / (1 + sum of the input capacitor ratios).
    function automatic real integrated(real state, real ideal_step, real gain, real input_ratio, real slew, real tau);
        real target = (state * (1.0 + 1.0 / gain) + ideal_step) / (1.0 + (1.0 + input_ratio) / gain);
        return state + settled(target - state, slew, tau);
    endfunction

    // decide on x2 at the start of phase 1
    always @(posedge clk) begin
        int decision;
        // stop a clock that rises before the parameters are read
        if (!loaded)
            $fatal(1, "model: clk rose at time 0, before the parameters were read");
        decision = (x2 + offset_cmp + y * hysteresis / 2.0 > 0.0) ? 1 : -1;
        y <= decision;
        bs <= decision > 0;
    end

    always_comb
        offset = offset_at(trim);

    // integrate in phase 2
    always @(negedge clk) begin
        real u, d1, d2;
        if (rst) begin
            x1 <= 0.0;
            x2 <= 0.0;
        end else begin
            u = cal_short ? 0.0 : vin;
            d1 = b1 * (u + offset_at(trim) + noise1 - y * vref);
            d2 = c2 * (x1 + offset2 + noise2) - a2 * y * vref;
            x1 <= integrated(x1, d1, gain1, b1, slew1, tau1);
            x2 <= integrated(x2, d2, gain2, c2 + a2, slew2, tau2);
        end
    end

endmodule
