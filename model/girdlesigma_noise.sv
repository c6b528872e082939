// Seeded white and 1/f noise source
`timescale 1ns / 1ps

module girdlesigma_noise #(
    parameter int MAX_SECTIONS = 64,
    parameter int SECTIONS_PER_DECADE = 4
) (
    input  logic        clk,
    input  logic        enable,
    input  logic [63:0] seed,
    input  real         white,      // one-sided density, V^2/Hz
    input  real         flicker,    // density at 1 Hz, V^2/Hz
    input  real         exponent,   // S = flicker / f^exponent
    input  real         sampled,    // variance per cycle, V^2 (kT/C and the OTA sampled above clock/2)
    input  real         clock,      // Hz
    input  real         floor_hz,   // lowest section of the 1/f bank
    output real         value
);

    localparam real PI = 3.14159265358979323846;

    logic [63:0] state;
    logic        configured = 1'b0;
    int          sections;
    real         white_sigma;
    real         pole [MAX_SECTIONS];
    real         drive [MAX_SECTIONS];
    real         level [MAX_SECTIONS];

    initial value = 0.0;

    // advance the SplitMix64 generator
    function automatic logic [63:0] mix();
        logic [63:0] z;
        state = state + 64'h9E3779B97F4A7C15;
        z = state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    // draw a uniform value in (0, 1]
    function automatic real uniform();
        logic [63:0] bits;
        bits = mix();
        return (real'(bits >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    // draw a Gaussian value (Box-Muller)
    function automatic real gaussian();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        return radius * $cos(angle);
    endfunction

    // set up the 1/f bank
    // Sections with plateaus K fc^-exponent, log-spaced by ln-step s, sum to
    // about K pi / (2 s sin(pi exponent / 2)) f^-exponent between the lowest
    // and highest corners, so K is set from that sum.
    task automatic configure();
        real top_hz, spacing, plateau_scale, corner, plateau;
        state = seed;
        white_sigma = $sqrt(white * clock / 2.0 + sampled);
        sections = 0;
        if (flicker > 0.0) begin
            top_hz = clock / 2.0;
            sections = $rtoi($ceil(SECTIONS_PER_DECADE * $log10(top_hz / floor_hz))) + 1;
            if (sections > MAX_SECTIONS)
                $fatal(1, "noise: %0d sections of the 1/f bank needed, %0d fit", sections, MAX_SECTIONS);
            spacing = $ln(top_hz / floor_hz) / (sections - 1);
            plateau_scale = flicker * spacing * $sin(PI * exponent / 2.0) * 2.0 / PI;
            for (int k = 0; k < sections; k++) begin
                corner = floor_hz * $exp(k * spacing);
                plateau = plateau_scale * $pow(corner, -exponent);
                pole[k] = $exp(-2.0 * PI * corner / clock);
                drive[k] = $sqrt(plateau * clock / 2.0) * (1.0 - pole[k]);
                // start each section in its steady state
                level[k] = drive[k] / $sqrt(1.0 - pole[k] * pole[k]) * gaussian();
            end
        end
        configured = 1'b1;
    endtask

    // draw the next value
    always @(posedge clk) begin
        real total, next;
        if (enable) begin
            if (!configured)
                configure();
            total = white_sigma * gaussian();
            for (int k = 0; k < sections; k++) begin
                next = pole[k] * level[k] + drive[k] * gaussian();
                level[k] <= next;
                total += next;
            end
            value <= total;
        end else begin
            value <= 0.0;
        end
    end

endmodule
