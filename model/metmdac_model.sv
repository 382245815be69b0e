// Timed real-number model of the 2.5-bit front-end stage, with its real sequencer.
`timescale 1ns / 1ps

module metmdac_model #(
    parameter int SEED  = 1,     // kT/C noise draws
    parameter bit NOISE = 1'b1   // off for the agreement run
) (
    input  real        vinp,
    input  real        vinn,
    input  real        vrefp,
    input  real        vrefm,
    input  real        vcm,
    input  logic       clk,
    input  logic       enable,
    output logic       ready,
    output real        resp,
    output real        resn,
    output logic [5:0] d,
    output logic       ph2o,
    output logic       ph2ao
);

    localparam real PI = 3.141592653589793;
    localparam int  PARAMETERS = 30;

    // PARAMETERS
    // Read from the file that the block runs wrote at this corner. Times in the
    // file are in seconds, and turned into ns here.
    real gain [0:6];              // residue gain of each code c = k + 3
    real offset [0:6];            // residue offset of each code, V
    real trip [0:5];              // differential input at each comparator's trip, V
    real skew_ns;                 // comparator sampling instant after the MDAC's
    real ratio;                   // feedback over total array capacitance
    real open_loop_gain;
    real gbw_hz;
    real slew_v_per_ns;
    real noise_v;                 // kT/C of the sampled input, rms
    real phi1a_delay_ns;          // phi1a falling after clk falling
    real phi2_delay_ns;           // hold begins after clk falling
    real ph2ao_delay_ns;          // ph2ao falling after clk rising
    real ph2o_delay_ns;           // ph2o falling after clk rising
    real tau_ns;                  // closed-loop time constant in hold

    initial begin : load_parameters
        string path;
        logic [8*32-1:0] name;   // parameter names are at most 32 characters
        real value;
        int fd, fields, found, index;
        bit seen [0:PARAMETERS-1];

        for (int i = 0; i < PARAMETERS; i++) seen[i] = 1'b0;

        if (!$value$plusargs("metmdac_params=%s", path))
            $fatal(1, "metmdac_model: no +metmdac_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "metmdac_model: cannot open %s", path);
        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%s %f\n", name, value);
            if (fields != 2)
                $fatal(1, "metmdac_model: unreadable line in %s", path);
            case (name)
                "gain_c0": begin gain[0] = value; index = 0; end
                "gain_c1": begin gain[1] = value; index = 1; end
                "gain_c2": begin gain[2] = value; index = 2; end
                "gain_c3": begin gain[3] = value; index = 3; end
                "gain_c4": begin gain[4] = value; index = 4; end
                "gain_c5": begin gain[5] = value; index = 5; end
                "gain_c6": begin gain[6] = value; index = 6; end
                "offset_c0": begin offset[0] = value; index = 7; end
                "offset_c1": begin offset[1] = value; index = 8; end
                "offset_c2": begin offset[2] = value; index = 9; end
                "offset_c3": begin offset[3] = value; index = 10; end
                "offset_c4": begin offset[4] = value; index = 11; end
                "offset_c5": begin offset[5] = value; index = 12; end
                "offset_c6": begin offset[6] = value; index = 13; end
                "trip_0": begin trip[0] = value; index = 14; end
                "trip_1": begin trip[1] = value; index = 15; end
                "trip_2": begin trip[2] = value; index = 16; end
                "trip_3": begin trip[3] = value; index = 17; end
                "trip_4": begin trip[4] = value; index = 18; end
                "trip_5": begin trip[5] = value; index = 19; end
                "skew_s": begin skew_ns = value * 1e9; index = 20; end
                "ratio": begin ratio = value; index = 21; end
                "open_loop_gain": begin open_loop_gain = value; index = 22; end
                "gbw_hz": begin gbw_hz = value; index = 23; end
                "slew_v_per_s": begin slew_v_per_ns = value * 1e-9; index = 24; end
                "noise_v": begin noise_v = value; index = 25; end
                "phi1a_delay_s": begin phi1a_delay_ns = value * 1e9; index = 26; end
                "phi2_delay_s": begin phi2_delay_ns = value * 1e9; index = 27; end
                "ph2ao_delay_s": begin ph2ao_delay_ns = value * 1e9; index = 28; end
                "ph2o_delay_s": begin ph2o_delay_ns = value * 1e9; index = 29; end
                default: $fatal(1, "metmdac_model: unknown parameter %s in %s", name, path);
            endcase
            seen[index] = 1'b1;
        end
        $fclose(fd);
        found = 0;
        for (int i = 0; i < PARAMETERS; i++) found += seen[i];
        if (found != PARAMETERS)
            $fatal(1, "metmdac_model: %0d of %0d parameters in %s", found, PARAMETERS, path);
        if (gbw_hz <= 0.0 || slew_v_per_ns <= 0.0 || ratio <= 0.0)
            $fatal(1, "metmdac_model: gbw, slew and ratio must be positive in %s", path);
        tau_ns = 1e9 / (2.0 * PI * ratio * gbw_hz);
    end

    // SEQUENCER
    logic pd, pdb, pre, preb, run;

    sequencer sequencer (
        .clk(clk), .enable(enable),
        .pd(pd), .pdb(pdb), .pre(pre), .preb(preb), .run(run), .ready(ready)
    );

    // SAMPLING
    // The MDAC takes its input when phi1a falls, the comparators theirs one skew
    // later, which may come before clk falls. Both read a copy of the input held
    // back by HISTORY_NS, so that either instant can be reached from the clk edge.
    localparam real HISTORY_NS = 2.0;

    integer seed = SEED;
    real    vin_history, vin_mdac, vin_comparator, vref, target, start_ns;
    int     code;
    logic   hold;

    // An input held from time zero raises no event, so the copy starts from it.
    initial #0 vin_history = vinp - vinn;

    always @(vinp or vinn) vin_history <= #(HISTORY_NS) vinp - vinn;

    initial begin
        #0;
        if (phi1a_delay_ns + skew_ns + HISTORY_NS < 0.0
            || phi1a_delay_ns + (skew_ns > 0.0 ? skew_ns : 0.0) + HISTORY_NS > phi2_delay_ns)
            $fatal(1, "metmdac_model: sampling instants outside the model's reach");
    end

    function automatic real noise_draw();
        return NOISE ? noise_v * $dist_normal(seed, 0, 1_000_000) / 1.0e6 : 0.0;
    endfunction

    function automatic int thermometer_count(input logic [5:0] bits);
        int count = 0;
        for (int j = 0; j < 6; j++) count += bits[j];
        return count;
    endfunction

    // RESIDUE
    // Slewing at the OTA's rate until the remaining step is one slew times the
    // time constant, then a single-pole settling toward the code's line.
    function automatic real residue_at(input real elapsed_ns);
        real step, slew_end_ns, reached;
        if (elapsed_ns <= 0.0) return 0.0;
        step = target < 0.0 ? -target : target;
        slew_end_ns = step > slew_v_per_ns * tau_ns ? (step - slew_v_per_ns * tau_ns) / slew_v_per_ns : 0.0;
        if (elapsed_ns < slew_end_ns)
            return (target < 0.0 ? -1.0 : 1.0) * slew_v_per_ns * elapsed_ns;
        reached = (target < 0.0 ? -1.0 : 1.0) * slew_v_per_ns * slew_end_ns;
        return target - (target - reached) * $exp(-(elapsed_ns - slew_end_ns) / tau_ns);
    endfunction

    task automatic drive_outputs(input real differential);
        resp = vcm + differential / 2.0;
        resn = vcm - differential / 2.0;
    endtask

    initial begin
        hold = 1'b0;
        ph2o = 1'b0;
        ph2ao = 1'b0;
        d = '0;
        target = 0.0;
        drive_outputs(0.0);
    end

    // HOLD
    always @(negedge clk) begin
        if (run) begin
            fork
                begin
                    #(phi1a_delay_ns + HISTORY_NS) vin_mdac = vin_history + noise_draw();
                    vref = vrefp - vrefm;
                end
                begin
                    #(phi1a_delay_ns + skew_ns + HISTORY_NS) vin_comparator = vin_history;
                end
            join
            #(phi2_delay_ns - phi1a_delay_ns - HISTORY_NS - (skew_ns > 0.0 ? skew_ns : 0.0));
            if (run) begin
                for (int j = 0; j < 6; j++) d[j] = vin_comparator > trip[j];
                code = thermometer_count(d);
                target = gain[code] * (vin_mdac - (code - 3) * vref / 4.0) + offset[code];
                start_ns = $realtime;
                hold = 1'b1;
                ph2o = 1'b1;
                ph2ao = 1'b1;
            end
        end
    end

    always #1 if (hold && !pd) drive_outputs(residue_at($realtime - start_ns));

    // END OF HOLD
    // ph2ao falls after clk rises and the residue is judged there; ph2o falls
    // with the hold phase, and the next track shorts the outputs.
    always @(posedge clk) begin
        if (hold) begin
            #(ph2ao_delay_ns);
            if (hold && !pd) begin
                drive_outputs(residue_at($realtime - start_ns));
                ph2ao = 1'b0;
            end
            #(ph2o_delay_ns - ph2ao_delay_ns);
            if (hold) begin
                hold = 1'b0;
                ph2o = 1'b0;
                drive_outputs(0.0);
            end
        end
    end

    // POWER-DOWN
    // No clock needed: the phases park and the outputs short to vcm at once.
    always @(posedge pd) begin
        hold = 1'b0;
        ph2o = 1'b0;
        ph2ao = 1'b0;
        d = '0;
        drive_outputs(0.0);
    end

endmodule
