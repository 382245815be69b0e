`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 200.0;

    // STIMULUS
    // Both clocks hold their level from time zero with no event. enable starts
    // unknown, as the flops do, and falls 1 ns later.
    logic clk_low = 1'b0;
    logic clk_high = 1'b1;
    logic enable;
    bit   clock_on = 1'b0;

    always begin
        #(PERIOD / 2.0);
        if (clock_on) begin
            clk_low = ~clk_low;
            clk_high = ~clk_high;
        end
    end

    // DEVICES
    logic [5:0] stopped_low, stopped_high;  // {pd, pdb, pre, preb, run, ready}

    sequencer low (
        .clk(clk_low), .enable(enable),
        .pd(stopped_low[5]), .pdb(stopped_low[4]), .pre(stopped_low[3]), .preb(stopped_low[2]),
        .run(stopped_low[1]), .ready(stopped_low[0])
    );

    sequencer high (
        .clk(clk_high), .enable(enable),
        .pd(stopped_high[5]), .pdb(stopped_high[4]), .pre(stopped_high[3]), .preb(stopped_high[2]),
        .run(stopped_high[1]), .ready(stopped_high[0])
    );

    // CHECK
    int unknown_outputs = 0;
    string names [0:5] = '{"ready", "run", "preb", "pre", "pdb", "pd"};

    task automatic check(input string when);
        for (int i = 0; i < 6; i++) begin
            if ($isunknown(stopped_low[i])) begin
                unknown_outputs++;
                $display("unknown %s (%b) %s, clock starting low, at %0.3f ns", names[i], stopped_low[i], when, $realtime);
            end
            if ($isunknown(stopped_high[i])) begin
                unknown_outputs++;
                $display("unknown %s (%b) %s, clock starting high, at %0.3f ns", names[i], stopped_high[i], when, $realtime);
            end
        end
    endtask

    // SEQUENCE
    initial begin
        #1 enable = 1'b0;

        // enable low, clk stopped; checks fall between the clock's 100 ns steps
        #1 check("in power-down");
        #148 check("in power-down");
        #900 check("in power-down");

        // clock started, enable low
        clock_on = 1'b1;
        repeat (4) begin
            #(PERIOD / 2.0) check("in power-down with clk running");
        end

        // enable released between edges, clk_low low and clk_high high
        #30 enable = 1'b1;
        #1 check("just after enable");
        repeat (24) begin
            #(PERIOD / 2.0) check("after enable");
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
