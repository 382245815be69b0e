// Held input levels into the noiseless converter model, each written with the code it gave.
`timescale 1ns / 1ps

module adc_levels_tb;

    localparam real PERIOD_NS = 200.0;
    localparam real VREFP     = 0.75;
    localparam real VREFM     = 0.35;
    localparam real VCM       = 0.55;
    localparam int  COUNT     = 96;
    localparam int  LATENCY   = 3;    // rising clk edges from a level to its code
    localparam int  FLUSH     = 4;

    real        vinp = VCM, vinn = VCM;
    logic       clk = 1'b1;
    logic       enable = 1'b0;
    logic       ready;
    logic [9:0] code;

    adc_model #(.NOISE(1'b0)) converter (
        .vinp(vinp), .vinn(vinn), .vrefp(VREFP), .vrefm(VREFM), .vcm(VCM),
        .clk(clk), .enable(enable), .ready(ready), .code(code)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // LEVELS
    // Code centres over the whole range in a scrambled order, so that a code taken from the wrong
    // conversion cannot match, and both end codes.
    real levels [$];

    initial begin : build_levels
        for (int n = 0; n < COUNT; n++) levels.push_back(((n * 397) % 1024 - 511.5) / 512.0 * (VREFP - VREFM));
        levels.push_back(511.5 / 512.0 * (VREFP - VREFM));
    end

    // RECORD
    initial begin : record
        string path;
        int file;
        if (!$value$plusargs("levels=%s", path))
            $fatal(1, "adc_levels_tb: no +levels=FILE");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "adc_levels_tb: cannot write %s", path);

        #(2.0 * PERIOD_NS) enable = 1'b1;
        wait (ready);
        repeat (FLUSH) @(posedge clk);

        for (int n = 0; n < levels.size() + LATENCY; n++) begin
            if (n >= LATENCY)
                $fdisplay(file, "%.9f %0d", levels[n - LATENCY], code);
            if (n < levels.size()) begin
                vinp = VCM + levels[n] / 2.0;
                vinn = VCM - levels[n] / 2.0;
            end
            @(posedge clk);
        end
        $fclose(file);
        $finish;
    end

    initial begin
        #(PERIOD_NS * 400);
        $fatal(1, "adc_levels_tb: no record after 400 clock cycles");
    end

endmodule
