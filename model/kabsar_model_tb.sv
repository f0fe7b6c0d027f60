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
    initial #500 forever #500 clk = ~clk;
    initial #2200 rst_n = 1'b1;

    // ---- Core
    real        vinp, vinn, vref, vcm;
    logic       samp_top, samp_in, ref_en, comp_clk, comp;
    logic [9:0] dac, data;
    logic [4:0] trim_p, trim_n;
    logic       valid, cal_done, sampling;

    kabsar_ctrl ctrl (
        .clk, .rst_n, .comp, .samp_top, .samp_in, .ref_en, .dac, .comp_clk,
        .trim_p, .trim_n, .data, .valid, .cal_done, .sampling
    );

    kabsar_model core (
        .vinp, .vinn, .vref, .vcm, .samp_top, .samp_in, .ref_en, .dac, .comp_clk,
        .trim_p, .trim_n, .q (comp)
    );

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
        string  path, codes_path;
        real    value, level;
        integer fd;
        if (!$value$plusargs("inputs=%s", path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "kabsar_model_tb: give +inputs=FILE and +codes=FILE");
        if (!$value$plusargs("vref=%f", level)) level = 1.0;
        vref = level;
        if (!$value$plusargs("vcm=%f", level)) level = 0.5;
        vcm = level;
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
