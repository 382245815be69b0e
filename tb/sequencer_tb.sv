`timescale 1ns / 1ps

module sequencer_tb;

    localparam real        PERIOD = 200.0;
    localparam real        VCM = 0.55;
    localparam real        VIN = 0.2;          // differential, above five of the six trips
    localparam logic [5:0] CODE = 6'b011111;
    localparam int         READIES = 6;        // wake-ups below that must reach ready

    // CLOCK
    // clk steps on a fixed 100 ns grid while clock_on is set, so a stop holds the
    // level that clk has and a restart keeps the grid. The bench's own events
    // fall between grid points.
    logic clk = 1'b0;
    bit   clock_on = 1'b0;

    always begin
        #(PERIOD / 2.0);
        if (clock_on) clk = ~clk;
    end

    // STAGE
    // This bench checks sequencing, not residues: the parameters are the nominal
    // file beside the model, and noise is off.
    real        vinp = VCM + VIN / 2.0;
    real        vinn = VCM - VIN / 2.0;
    real        vrefp = 0.75;
    real        vrefm = 0.35;
    real        vcm = VCM;
    logic       enable;
    logic       ready, ph2o, ph2ao;
    logic [5:0] d;
    real        resp, resn;

    metmdac_model #(.SEED(1), .NOISE(1'b0)) stage (
        .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefm(vrefm), .vcm(vcm),
        .clk(clk), .enable(enable), .ready(ready),
        .resp(resp), .resn(resn), .d(d), .ph2o(ph2o), .ph2ao(ph2ao)
    );

    // FAILURES
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // POWER-DOWN STATE
    function automatic bit parked();
        return ready === 1'b0 && ph2o === 1'b0 && ph2ao === 1'b0 && d === 6'b0
            && resp - vcm < 1e-9 && vcm - resp < 1e-9 && resn - vcm < 1e-9 && vcm - resn < 1e-9;
    endfunction

    task automatic expect_parked(input string when);
        if (!parked())
            fail($sformatf("%s, not parked: ready %b ph2o %b ph2ao %b d %b resp %0.4f resn %0.4f",
                           when, ready, ph2o, ph2ao, d, resp, resn));
    endtask

    // Checked 1 ps after enable falls, so "at once" allows no clock edge and no
    // delay of the model's own.
    task automatic power_down(input string when);
        enable = 1'b0;
        #0.001 expect_parked(when);
    endtask

    // MONITORS WHILE ENABLE IS LOW
    // Sampled at half nanoseconds, away from the bench's own events, and
    // reported once for each power-down.
    bit reported_low;

    always @(negedge enable) reported_low = 1'b0;

    initial begin
        #0.5;
        forever begin
            if (enable === 1'b0 && !reported_low && !parked()) begin
                expect_parked("enable low");
                reported_low = 1'b1;
            end
            #1;
        end
    end

    always @(posedge ready) if (enable !== 1'b1) fail("ready rose while enable is low");
    always @(posedge ph2o)  if (enable !== 1'b1) fail("ph2o rose while enable is low");
    always @(posedge ph2ao) if (enable !== 1'b1) fail("ph2ao rose while enable is low");

    // WAKE-UP
    // ready must come at or before the eighth rising clk edge after enable, and
    // no sooner than six clk periods, which the analog settling needs. No hold
    // phase may start before run, two rising edges after enable.
    int      edges_since_enable = 0;
    realtime enable_rose_ns;
    bit      awaiting_ready = 1'b0;
    int      readies = 0;

    always @(posedge enable) begin
        edges_since_enable = 0;
        enable_rose_ns = $realtime;
        awaiting_ready = 1'b1;
    end

    always @(negedge enable) awaiting_ready = 1'b0;

    always @(posedge clk) begin
        edges_since_enable++;
        if (awaiting_ready && edges_since_enable > 8) begin
            fail("no ready within 8 clk cycles of enable");
            awaiting_ready = 1'b0;
        end
    end

    always @(posedge ready) begin
        if (awaiting_ready && enable === 1'b1) begin
            readies++;
            if ($realtime - enable_rose_ns < 6.0 * PERIOD)
                fail($sformatf("ready %0.1f ns after enable", $realtime - enable_rose_ns));
        end
        awaiting_ready = 1'b0;
    end

    always @(posedge ph2o)
        if (enable === 1'b1 && edges_since_enable < 2)
            fail($sformatf("hold phase after %0d rising clk edges from enable", edges_since_enable));

    // CONVERSIONS
    int holds = 0;
    int wrong_codes = 0;

    always @(posedge ph2o) holds++;
    always @(negedge ph2ao) if (enable === 1'b1 && d !== CODE) wrong_codes++;

    task automatic expect_ready(input string when);
        repeat (8) @(posedge clk);
        #1 if (ready !== 1'b1) fail($sformatf("%s, ready %b after 8 rising clk edges", when, ready));
    endtask

    task automatic expect_conversions(input int count, input string when);
        int first_hold, first_wrong;
        @(posedge clk);
        first_hold = holds;
        first_wrong = wrong_codes;
        repeat (count) @(posedge clk);
        #1;
        if (holds - first_hold != count)
            fail($sformatf("%s, %0d hold phases in %0d clk cycles", when, holds - first_hold, count));
        if (wrong_codes != first_wrong)
            fail($sformatf("%s, %0d codes other than %b", when, wrong_codes - first_wrong, CODE));
        if (ready !== 1'b1)
            fail($sformatf("%s, ready fell while converting", when));
    endtask

    // SEQUENCE
    initial begin
        #1 enable = 1'b0;
        #10 expect_parked("at power-up, clk stopped");
        clock_on = 1'b1;
        repeat (3) @(posedge clk);

        // enable rising with clk high, then power-down in hold
        @(posedge clk) #30 enable = 1'b1;
        expect_ready("enable rising with clk high");
        expect_conversions(3, "enable rising with clk high");
        @(negedge clk) #40 power_down("power-down in hold");
        repeat (3) @(posedge clk);

        // enable rising with clk low, then power-down in track
        @(negedge clk) #30 enable = 1'b1;
        expect_ready("enable rising with clk low");
        expect_conversions(3, "enable rising with clk low");
        @(posedge clk) #50 power_down("power-down in track");
        repeat (2) @(posedge clk);

        // enable dropped before ready: one edge short, then in the first holds
        @(posedge clk) #30 enable = 1'b1;
        repeat (7) @(posedge clk);
        #50 power_down("enable dropped one edge before ready");
        repeat (3) @(posedge clk);
        @(negedge clk) #30 enable = 1'b1;
        repeat (3) @(posedge clk);
        #150 power_down("enable dropped in the first hold");
        repeat (2) @(posedge clk);

        // the count starts over after an early drop
        @(posedge clk) #30 enable = 1'b1;
        expect_ready("enable after an early drop");
        expect_conversions(2, "enable after an early drop");

        // clk stopped low, in hold, then power-down with no clock
        @(negedge clk) clock_on = 1'b0;
        #500 power_down("clk stopped low");
        #2000 expect_parked("clk stopped low, 2 us later");
        clock_on = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk) #30 enable = 1'b1;
        expect_ready("enable after clk stopped low");
        expect_conversions(2, "enable after clk stopped low");

        // clk stopped high, in track, then power-down with no clock
        @(posedge clk) clock_on = 1'b0;
        #500 power_down("clk stopped high");
        #2000 expect_parked("clk stopped high, 2 us later");
        clock_on = 1'b1;
        repeat (2) @(posedge clk);

        // enable rising while clk is stopped, the clock starting later
        @(negedge clk) clock_on = 1'b0;
        #300 enable = 1'b1;
        #1000 if (ready !== 1'b0) fail("ready with no clk after enable");
        clock_on = 1'b1;
        expect_ready("enable with clk stopped");
        expect_conversions(2, "enable with clk stopped");

        // enable dropped before ready with clk stopped high
        @(posedge clk) #30 power_down("power-down before a stopped wake-up");
        repeat (2) @(posedge clk);
        @(negedge clk) #30 enable = 1'b1;
        repeat (4) @(posedge clk);
        clock_on = 1'b0;
        #500 power_down("enable dropped before ready, clk stopped high");
        #1000 expect_parked("enable dropped before ready, clk stopped high, 1 us later");
        clock_on = 1'b1;
        repeat (2) @(posedge clk);
        @(posedge clk) #30 enable = 1'b1;
        expect_ready("enable after a stopped early drop");
        expect_conversions(2, "enable after a stopped early drop");
        @(negedge clk) #60 power_down("final power-down");
        repeat (2) @(posedge clk);

        if (readies != READIES) fail($sformatf("%0d wake-ups reached ready, not %0d", readies, READIES));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
