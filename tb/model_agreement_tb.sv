// Replays a transistor run's input, clock and enable into the stage model.
`timescale 1ns / 1ps

module model_agreement_tb;

    real        vinp, vinn, resp, resn;
    logic       clk, enable, ready, ph2o, ph2ao;
    logic [5:0] d;
    int         out;

    metmdac_model #(.NOISE(1'b0)) dut (
        .vinp(vinp), .vinn(vinn), .vrefp(0.75), .vrefm(0.35), .vcm(0.55),
        .clk(clk), .enable(enable), .ready(ready),
        .resp(resp), .resn(resn), .d(d), .ph2o(ph2o), .ph2ao(ph2ao)
    );

    // STIMULUS
    // One line a time point: time in ns, vinp, vinn, clk and enable.
    initial begin : replay
        string stimulus_path, residue_path;
        int fd, fields, clk_level, enable_level;
        real at_ns, plus, minus;

        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("residues=%s", residue_path))
            $fatal(1, "model_agreement_tb: needs +stimulus=FILE and +residues=FILE");
        fd = $fopen(stimulus_path, "r");
        if (fd == 0)
            $fatal(1, "model_agreement_tb: cannot open %s", stimulus_path);
        out = $fopen(residue_path, "w");
        if (out == 0)
            $fatal(1, "model_agreement_tb: cannot write %s", residue_path);

        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%f %f %f %d %d\n", at_ns, plus, minus, clk_level, enable_level);
            if (fields != 5)
                $fatal(1, "model_agreement_tb: unreadable line in %s", stimulus_path);
            if (at_ns > $realtime) #(at_ns - $realtime);
            vinp = plus;
            vinn = minus;
            clk = clk_level[0];
            enable = enable_level[0];
        end
        $fclose(fd);
        #1;
        $fclose(out);
        $finish;
    end

    // RESIDUES
    // Each end of hold, as the transistor record is read.
    always @(negedge ph2ao)
        $fwrite(out, "%.4f %.9f %b\n", $realtime, resp - resn, d);

endmodule
