// Coherent sine near Nyquist into the converter model, with its output codes written for the SNDR measurement.
`timescale 1ns / 1fs

module adc_tb #(
    parameter bit NOISE = 1'b1
);

    localparam real PI         = 3.141592653589793;
    localparam real PERIOD_NS  = 200.0;
    localparam int  POINTS     = 4096;
    localparam int  SIGNAL_BIN = 2039;         // prime, so every phase of the sine is visited once
    localparam real LEVEL_DBFS = -1.0;
    localparam real VREFP      = 0.75;
    localparam real VREFM      = 0.35;
    localparam real VCM        = 0.55;
    localparam int  FLUSH      = 4;            // conversions dropped after ready while the pipeline fills

    // The input is stepped on a 0.25 ns grid that divides the clock period, so each sample sees the same
    // delay. The grid is offset by half a picosecond, below the model's time precision, so that no step
    // coincides with a sampling instant and the order of the two never decides a sample.
    localparam real STEP_NS    = 0.25;
    localparam real OFFSET_NS  = 0.0005;

    real        vinp, vinn;
    logic       clk = 1'b1;
    logic       enable = 1'b0;
    logic       ready;
    logic [9:0] code;

    adc_model #(.NOISE(NOISE)) converter (
        .vinp(vinp), .vinn(vinn), .vrefp(VREFP), .vrefm(VREFM), .vcm(VCM),
        .clk(clk), .enable(enable), .ready(ready), .code(code)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // INPUT
    initial begin : input_sine
        real amplitude, frequency_per_ns, wave;
        amplitude = (VREFP - VREFM) * 10.0 ** (LEVEL_DBFS / 20.0);
        frequency_per_ns = SIGNAL_BIN / (POINTS * PERIOD_NS);
        vinp = VCM;
        vinn = VCM;
        #(OFFSET_NS);
        forever begin
            wave = amplitude / 2.0 * $sin(2.0 * PI * frequency_per_ns * $realtime);
            vinp = VCM + wave;
            vinn = VCM - wave;
            #(STEP_NS);
        end
    end

    // RECORD
    initial begin : record
        string path;
        int file;
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "adc_tb: no +codes=FILE");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "adc_tb: cannot write %s", path);

        #(2.0 * PERIOD_NS) enable = 1'b1;
        wait (ready);
        repeat (FLUSH) @(posedge clk);

        $fdisplay(file, "points %0d", POINTS);
        $fdisplay(file, "signal_bin %0d", SIGNAL_BIN);
        $fdisplay(file, "bits 10");
        for (int n = 0; n < POINTS; n++) begin
            @(posedge clk);
            if (!ready)
                $fatal(1, "adc_tb: ready fell at conversion %0d", n);
            $fdisplay(file, "%0d", code);
        end
        $fclose(file);
        $finish;
    end

    // TIME LIMIT
    initial begin
        #(PERIOD_NS * (POINTS + 40));
        $fatal(1, "adc_tb: no record after %0d clock cycles", POINTS + 40);
    end

endmodule
