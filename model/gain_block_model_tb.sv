// =============================================================================
// gain_block_model_tb.sv    plays a sampled record through the model
// =============================================================================
// +stimulus=FILE holds one input sample in volts a line, at SAMPLE_RATE.
// +response=FILE receives the output sample of each line, in the same order.
`timescale 1ps / 1fs

module gain_block_model_tb;

    parameter real    A1           = 4.2;
    parameter real    A3           = -4.4;
    parameter real    POLE1_HZ     = 15.0e9;
    parameter real    POLE2_HZ     = 40.0e9;
    parameter real    NOISE_V_RTHZ = 0.5e-9;
    parameter real    SAMPLE_RATE  = 200.0e9;
    parameter integer SEED         = 1;

    localparam real HALF_PERIOD_PS = 0.5e12 / SAMPLE_RATE;

    reg     clk = 1'b0;
    real    rf_in = 0.0;
    real    rf_out;
    real    sample;
    integer stimulus, response, status, count;
    string  stimulus_name, response_name;

    gain_block_model #(
        .A1           (A1),
        .A3           (A3),
        .POLE1_HZ     (POLE1_HZ),
        .POLE2_HZ     (POLE2_HZ),
        .NOISE_V_RTHZ (NOISE_V_RTHZ),
        .SAMPLE_RATE  (SAMPLE_RATE),
        .SEED         (SEED)
    ) dut (
        .clk    (clk),
        .rf_in  (rf_in),
        .rf_out (rf_out)
    );

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name) ||
            !$value$plusargs("response=%s", response_name))
            $fatal(1, "gain_block_model_tb: give +stimulus=FILE and +response=FILE");
        stimulus = $fopen(stimulus_name, "r");
        if (stimulus == 0)
            $fatal(1, "gain_block_model_tb: cannot read %s", stimulus_name);
        response = $fopen(response_name, "w");
        if (response == 0)
            $fatal(1, "gain_block_model_tb: cannot write %s", response_name);

        // Sample, clock, then log the output the edge made
        count = 0;
        while (!$feof(stimulus)) begin
            status = $fscanf(stimulus, "%f\n", sample);
            if (status != 1)
                $fatal(1, "gain_block_model_tb: %s line %0d is not a number",
                       stimulus_name, count + 1);
            rf_in = sample;
            #(HALF_PERIOD_PS) clk = 1'b1;
            #(HALF_PERIOD_PS) clk = 1'b0;
            $fwrite(response, "%.15e\n", rf_out);
            count = count + 1;
        end

        $fclose(stimulus);
        $fclose(response);
        if (count == 0)
            $fatal(1, "gain_block_model_tb: %s holds no sample", stimulus_name);
        $display("gain_block_model_tb: %0d samples", count);
        $finish;
    end

endmodule
