// Ten-bit pipelined converter of four stage models, a 2-bit flash and overlap-add correction.
`timescale 1ns / 1ps

module adc_model #(
    parameter int  SEED       = 1,      // first stage's noise seed, the later ones count up
    parameter bit  NOISE      = 1'b1,
    parameter real ADVANCE_NS = 2.5     // each later stage's clock edge ahead of the previous one
) (
    input  real        vinp,
    input  real        vinn,
    input  real        vrefp,
    input  real        vrefm,
    input  real        vcm,
    input  logic       clk,
    input  logic       enable,
    output logic       ready,
    output logic [9:0] code              // changes near clk falling, two cycles after the sample
);

    // STAGE CLOCKS
    // A stage samples one phi1a delay after its own clock falls, while the previous stage ends its hold
    // about as soon after its clock rises. Each later stage therefore runs on the inverted clock moved
    // ADVANCE_NS earlier, so that it samples near the end of the previous hold and well before the
    // previous outputs are shorted for track. The first stage carries the whole shift as a delay.
    logic [3:0] stage_clk;

    assign #(3.0 * ADVANCE_NS) stage_clk[0] = clk;
    assign #(2.0 * ADVANCE_NS) stage_clk[1] = ~clk;
    assign #(1.0 * ADVANCE_NS) stage_clk[2] = clk;
    assign stage_clk[3] = ~clk;

    // CASCADE
    real        res1p, res1n, res2p, res2n, res3p, res3n, res4p, res4n;
    logic [5:0] d1, d2, d3, d4;
    logic [3:0] stage_ready, stage_ph2o, stage_ph2ao;

    metmdac_model #(.SEED(SEED), .NOISE(NOISE)) stage1 (
        .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefm(vrefm), .vcm(vcm),
        .clk(stage_clk[0]), .enable(enable), .ready(stage_ready[0]),
        .resp(res1p), .resn(res1n), .d(d1), .ph2o(stage_ph2o[0]), .ph2ao(stage_ph2ao[0])
    );

    metmdac_model #(.SEED(SEED + 1), .NOISE(NOISE)) stage2 (
        .vinp(res1p), .vinn(res1n), .vrefp(vrefp), .vrefm(vrefm), .vcm(vcm),
        .clk(stage_clk[1]), .enable(enable), .ready(stage_ready[1]),
        .resp(res2p), .resn(res2n), .d(d2), .ph2o(stage_ph2o[1]), .ph2ao(stage_ph2ao[1])
    );

    metmdac_model #(.SEED(SEED + 2), .NOISE(NOISE)) stage3 (
        .vinp(res2p), .vinn(res2n), .vrefp(vrefp), .vrefm(vrefm), .vcm(vcm),
        .clk(stage_clk[2]), .enable(enable), .ready(stage_ready[2]),
        .resp(res3p), .resn(res3n), .d(d3), .ph2o(stage_ph2o[2]), .ph2ao(stage_ph2ao[2])
    );

    metmdac_model #(.SEED(SEED + 3), .NOISE(NOISE)) stage4 (
        .vinp(res3p), .vinn(res3n), .vrefp(vrefp), .vrefm(vrefm), .vcm(vcm),
        .clk(stage_clk[3]), .enable(enable), .ready(stage_ready[3]),
        .resp(res4p), .resn(res4n), .d(d4), .ph2o(stage_ph2o[3]), .ph2ao(stage_ph2ao[3])
    );

    assign ready = &stage_ready;

    // SAMPLING MARGIN
    // A later stage whose comparators sample after the previous outputs are shorted decides on zero and
    // ruins every code, so a parameter file that allows it stops the run. The check reads the stage
    // timing that the first stage loaded, which every stage shares.
    initial begin : sampling_margin
        real sample_ns;
        #0.001;
        sample_ns = stage1.phi1a_delay_ns + (stage1.skew_ns > 0.0 ? stage1.skew_ns : 0.0);
        if (sample_ns >= ADVANCE_NS + stage1.ph2o_delay_ns)
            $fatal(1, "adc_model: a later stage samples %.3f ns after its clock falls, past the previous hold",
                   sample_ns);
    end

    function automatic int stage_k(input logic [5:0] bits);
        int count = 0;
        for (int j = 0; j < 6; j++) count += bits[j];
        return count - 3;
    endfunction

    // ALIGNMENT
    // Each stage's code is taken as its residue is judged, half a cycle after the previous stage's, and
    // carried along with the sample it belongs to. They start unknown, so the code does until the
    // pipeline has filled.
    integer k1 [1:3];
    integer k2 [2:3];
    integer k3;

    always @(negedge stage_ph2ao[0]) k1[1] <= stage_k(d1);

    always @(negedge stage_ph2ao[1]) begin
        k1[2] <= k1[1];
        k2[2] <= stage_k(d2);
    end

    always @(negedge stage_ph2ao[2]) begin
        k1[3] <= k1[2];
        k2[3] <= k2[2];
        k3 <= stage_k(d3);
    end

    // FLASH AND CORRECTION
    // The flash compares the fourth residue with -vref/2, 0 and vref/2 as it is judged. With
    // v/vref = k1/4 + k2/16 + k3/64 + k4/256 + r4/(256 vref) and the flash reading r4/vref in steps of 1/2,
    // the sum below spans 0 to 1023 for every set of codes.
    always @(negedge stage_ph2ao[3]) begin : correction
        real residue, vref;
        integer flash;
        residue = res4p - res4n;
        vref = vrefp - vrefm;
        flash = (residue > -vref / 2.0) + (residue > 0.0) + (residue > vref / 2.0);
        code <= 10'(510 + 128 * k1[3] + 32 * k2[3] + 8 * k3 + 2 * stage_k(d4) + flash);
    end

endmodule
