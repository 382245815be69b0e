// Power-down, wake-up and phase release of the stage.
module sequencer #(
    parameter int READY_CYCLES = 6
) (
    input  logic clk,
    input  logic enable,
    output logic pd,
    output logic pdb,
    output logic pre,
    output logic preb,
    output logic run,
    output logic ready
);

    logic [1:0] sync;
    logic [2:0] count;

    // POWER-DOWN
    // The analog power-down lines follow enable with no clock, so a stopped clk
    // can never hold the stage awake.
    assign pd  = ~enable;
    assign pdb = enable;

    // ENABLE SYNCHRONISER
    always_ff @(posedge clk or negedge enable) begin
        if (!enable) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};
    end

    // PHASE RELEASE
    // run changes just after a rising clk edge, at the start of track, so the
    // clock generator never sees a runt phase on wake-up. The CMFB preset covers
    // the synchroniser cycles and ends as the first track begins.
    assign run  = sync[1];
    assign pre  = ~sync[1];
    assign preb = sync[1];

    // WAKE-UP COUNT
    always_ff @(posedge clk or negedge enable) begin
        if (!enable)                   count <= '0;
        else if (run && count != 3'd7) count <= count + 3'd1;
    end

    always_ff @(posedge clk or negedge enable) begin
        if (!enable) ready <= 1'b0;
        else         ready <= run && count >= 3'(READY_CYCLES - 1);
    end

endmodule
