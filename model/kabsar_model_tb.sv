// ----------------------------------------------------------------------------
// kabsar_model_tb.sv: controller and model converting a list of inputs
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module kabsar_model_tb;

    // ---- Clock and reset
    // Rising edges at 0.5 us + n us and reset released at 2.2 us, as in the
    // whole-circuit benches, so calibration runs from 2.5 us and conversion n
    // samples at 24.5 us + 20 n us.
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    initial begin
        #500 clk = 1'b1;
        forever #500 clk = ~clk;
    end
    initial #2200 rst_n = 1'b1;

    // ---- Mode
    // +tri selects tri-level switching; start is tied high, so a conversion
    // runs every 20 cycles.
    logic tri_level = 1'b0;
    logic start = 1'b1;
    initial if ($test$plusargs("tri")) tri_level = 1'b1;

    // ---- Core
    real        vinp, vinn, vref, vcm;
    logic       samp_top, samp_in, ref_en, comp_clk, comp, decision;
    logic [9:0] dac, data;
    logic [10:0] mid;
    logic [4:0] trim_p, trim_n;
    logic       valid, cal_done, sampling;

    kabsar_ctrl ctrl (
        .clk, .rst_n, .comp, .tri_level, .start, .samp_top, .samp_in, .ref_en, .dac, .mid, .comp_clk,
        .trim_p, .trim_n, .data, .valid, .cal_done, .sampling
    );

    kabsar_model core (
        .vinp, .vinn, .vref, .vcm, .samp_top, .samp_in, .ref_en, .dac, .mid, .comp_clk,
        .trim_p, .trim_n, .q (decision)
    );

    // ---- Decisions
    // With +follow=FILE the conversions take their decisions from a list of
    // codes, one a conversion, in place of the model's comparator, so that the
    // model's top plates take the same path as those of another run.
    integer followed [$];
    logic   following = 1'b0;
    logic   forced = 1'b0;
    integer sampled = -1;
    integer trial = 0;

    assign comp = following && cal_done ? forced : decision;

    always @(negedge samp_top) if (cal_done && samp_in) begin
        sampled = sampled + 1;
        trial = 0;
    end

    always @(posedge comp_clk) if (following && cal_done) begin
        if (sampled < 0 || sampled >= followed.size() || trial > 9)
            $fatal(1, "kabsar_model_tb: decision %0d of conversion %0d has no code to follow", trial, sampled);
        forced <= #10 (followed[sampled] >> (9 - trial)) & 1;
        trial = trial + 1;
    end

    // ---- Inputs
    // One differential input a line. Conversion n takes line n; the next line is
    // applied when the input switches open, after the sample has been taken.
    real    inputs [$];
    integer count, written;
    integer codes_fd;

    task automatic apply(input real difference);
        vinp = vcm + difference / 2.0;
        vinn = vcm - difference / 2.0;
    endtask

    initial begin
        string  path, codes_path, follow_path;
        real    value, level;
        integer fd;
        if (!$value$plusargs("inputs=%s", path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "kabsar_model_tb: give +inputs=FILE and +codes=FILE");
        if (!$value$plusargs("vref=%f", level)) level = 1.0;
        vref = level;
        if (!$value$plusargs("vcm=%f", level)) level = 0.5;
        vcm = level;
        if ($value$plusargs("follow=%s", follow_path)) begin
            integer code;
            fd = $fopen(follow_path, "r");
            if (fd == 0)
                $fatal(1, "kabsar_model_tb: cannot open %s", follow_path);
            while ($fscanf(fd, "%d\n", code) == 1)
                followed.push_back(code);
            if (!$feof(fd) || followed.size() == 0)
                $fatal(1, "kabsar_model_tb: %s: unreadable line after %0d codes", follow_path, followed.size());
            $fclose(fd);
            following = 1'b1;
        end
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "kabsar_model_tb: cannot open %s", path);
        while ($fscanf(fd, "%f\n", value) == 1)
            inputs.push_back(value);
        if (!$feof(fd))
            $fatal(1, "kabsar_model_tb: %s: unreadable line after %0d inputs", path, inputs.size());
        $fclose(fd);
        if (inputs.size() == 0)
            $fatal(1, "kabsar_model_tb: %s holds no input", path);
        codes_fd = $fopen(codes_path, "w");
        count = 0;
        written = 0;
        apply(inputs[0]);

        // watchdog: calibration and every conversion with 10 cycles to spare
        fork
            begin
                #(1000.0 * (26 + 20 * inputs.size()));
                $fatal(1, "kabsar_model_tb: %0d of %0d codes before the time out", written, inputs.size());
            end
        join_none
    end

    // samp_in also falls from unknown to 0 at reset, before any conversion.
    always @(negedge samp_in) if (cal_done) begin
        count = count + 1;
        if (count < inputs.size())
            apply(inputs[count]);
    end

    // ---- Codes
    // data of conversion n is valid through k = 0 of conversion n + 1.
    always @(posedge valid) begin
        $fdisplay(codes_fd, "%0d %0d %0d", data, trim_p, trim_n);
        written = written + 1;
        if (written == inputs.size()) begin
            $fclose(codes_fd);
            $finish;
        end
    end

endmodule
