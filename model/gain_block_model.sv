// =============================================================================
// gain_block_model.sv    real-number model of the gain block
// =============================================================================
// The model is memoryless in its nonlinearity and has no AM-PM, no input or
// output match (rf_in is the incident port voltage, rf_out the voltage across
// a 50 ohm load), no bias or supply dependence and no noise beyond a white
// input-referred floor.
`timescale 1ps / 1fs

module gain_block_model #(
    parameter real    A1           = 4.2,      // port-to-port voltage gain, V/V
    parameter real    A3           = -4.4,     // cubic term, V/V^3
    parameter real    POLE1_HZ     = 15.0e9,
    parameter real    POLE2_HZ     = 40.0e9,
    parameter real    NOISE_V_RTHZ = 0.5e-9,   // input-referred, white
    parameter real    SAMPLE_RATE  = 200.0e9,  // clk must run at this rate
    parameter integer SEED         = 1
) (
    input  wire clk,
    input  real rf_in,
    output real rf_out
);

    localparam real PI           = 3.14159265358979;
    localparam real PERIOD_PS    = 1.0e12 / SAMPLE_RATE;

    // First-order sections by the matched z-transform, unity gain at DC
    localparam real ALPHA1       = 1.0 - $exp(-2.0 * PI * POLE1_HZ / SAMPLE_RATE);
    localparam real ALPHA2       = 1.0 - $exp(-2.0 * PI * POLE2_HZ / SAMPLE_RATE);

    // White noise of density NOISE_V_RTHZ over the band 0 to SAMPLE_RATE / 2
    localparam real NOISE_RMS    = NOISE_V_RTHZ * $sqrt(SAMPLE_RATE / 2.0);

    integer seed_state = SEED;
    real    last_edge  = -1.0;
    real    x, y, section1, section2;

    initial begin
        section1 = 0.0;
        section2 = 0.0;
        rf_out   = 0.0;
    end

    // -------------------------------------------------------------------------
    // Seeded Gaussian sample, Box-Muller
    // -------------------------------------------------------------------------
    function automatic real uniform_open();
        uniform_open = (($random(seed_state) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform_open();
        u2 = uniform_open();
        gaussian = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // -------------------------------------------------------------------------
    // One sample
    // -------------------------------------------------------------------------
    always @(posedge clk) begin
        // The section constants hold only at SAMPLE_RATE, so a clock of any
        // other period stops the run rather than shift the poles.
        if (last_edge >= 0.0 && $abs($realtime - last_edge - PERIOD_PS) > 1.0e-3 * PERIOD_PS)
            $fatal(1, "gain_block_model: clk period %0.4f ps, SAMPLE_RATE needs %0.4f ps",
                   $realtime - last_edge, PERIOD_PS);
        last_edge = $realtime;

        x        = rf_in + NOISE_RMS * gaussian();
        y        = A1 * x + A3 * x * x * x;
        section1 = section1 + ALPHA1 * (y - section1);
        section2 = section2 + ALPHA2 * (section1 - section2);
        rf_out   = section2;
    end

endmodule
