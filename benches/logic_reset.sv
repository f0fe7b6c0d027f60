// ----------------------------------------------------------------------------
// logic_reset.sv: unknown controller outputs around every reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset;

    // ---- Settings
    localparam real HALF        = 500.0;
    localparam real SAMPLE_NS   = 50.0;
    localparam int  RESETS      = 48;
    localparam int  CAL_CYCLES  = 14;
    localparam int  RUN_CYCLES  = 54;

    // ---- Controller
    // rst_n, comp, tri_level and start start unknown, as pads and a comparator
    // do at power-up.
    logic       clk     = 1'b0;
    logic       running = 1'b0;
    logic       rst_n;
    logic       comp;
    logic       tri_level;
    logic       start;
    logic       samp_top, samp_in, ref_en, comp_clk, valid, cal_done, sampling;
    logic [9:0] dac, data;
    logic [10:0] mid;
    logic [4:0] trim_p, trim_n;

    kabsar_ctrl ctrl (.*);

    integer seed = 1013;

    // ---- Clock
    // The edges keep to the 500 ns grid while the clock is stopped, so it
    // restarts in phase.
    always #(HALF) if (running) clk = ~clk;

    task automatic stop_clock(input logic level);
        wait (clk === level);
        running = 1'b0;
    endtask

    // ---- Comparator and chip stand-ins
    // While reset is asserted comp, tri_level and start wander through x, 0
    // and 1. Out of reset a fresh 0 or 1 of comp and start follows each
    // falling edge, as the latch and the chip's timer give, and tri_level
    // holds the level it had at release.
    function automatic logic wandering();
        case ($dist_uniform(seed, 0, 2))
            0:       return 1'bx;
            1:       return 1'b0;
            default: return 1'b1;
        endcase
    endfunction

    task automatic wander();
        while (rst_n === 1'b0) begin
            comp = wandering();
            tri_level = wandering();
            start = wandering();
            #($dist_uniform(seed, 40, 300));
        end
    endtask

    always @(negedge clk)
        if (rst_n === 1'b1) begin
            #20 comp = $dist_uniform(seed, 0, 1);
            start = $dist_uniform(seed, 0, 1);
        end

    // ---- Output sampler
    // Icarus 13 misreads $isunknown of a concatenation, so the outputs are
    // gathered into one vector first.
    logic [47:0] outputs;
    assign outputs = {samp_top, samp_in, ref_en, dac, mid, comp_clk, trim_p, trim_n, data, valid, cal_done, sampling};

    int unknown = 0;
    int samples = 0;

    task automatic sample();
        samples = samples + 1;
        foreach (outputs[index])
            if ($isunknown(outputs[index]))
                unknown = unknown + 1;
    endtask

    // 1 ps off the clock grid, so no sample meets an edge
    initial begin
        #0.001;
        forever begin
            sample();
            #(SAMPLE_NS);
        end
    end

    // ---- Reset
    // edges counts rising edges since the last release.
    int edges = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            edges <= 0;
        else
            edges <= edges + 1;

    task automatic assert_reset();
        rst_n = 1'b0;
        fork
            wander();
        join_none
        #0.001 sample();
    endtask

    task automatic release_reset();
        comp = $dist_uniform(seed, 0, 1);
        tri_level = $dist_uniform(seed, 0, 1);
        start = $dist_uniform(seed, 0, 1);
        rst_n = 1'b1;
        #0.001 sample();
    endtask

    function automatic real span(input int low_ns, input int high_ns);
        return $dist_uniform(seed, low_ns * 1000, high_ns * 1000) / 1000.0;
    endfunction

    // Four cases in turn: the clock runs throughout; it stops before reset
    // and restarts during it; it stops during reset and restarts after
    // release; it is stopped from before reset until after release.
    task automatic reset_at_random(input int number);
        int  cycle, mode;
        logic level;
        mode = number % 4;
        cycle = number % 2 == 0 ? $dist_uniform(seed, 0, CAL_CYCLES - 1)
                                : $dist_uniform(seed, CAL_CYCLES, RUN_CYCLES - 1);
        level = $dist_uniform(seed, 0, 1);
        wait (edges == cycle + 1);
        #(span(1, 999));
        if (mode == 1 || mode == 3) begin
            stop_clock(level);
            #(span(100, 2000));
        end
        assert_reset();
        #(span(100, 3000));
        if (mode == 1)
            running = 1'b1;
        if (mode == 2)
            stop_clock(level);
        #(span(100, 3000));
        release_reset();
        if (mode >= 2) begin
            #(span(100, 3000));
            running = 1'b1;
        end
    endtask

    // ---- Main
    // The power-on reset is made after #0, once every process of the
    // controller waits on its edges, because an earlier change can be missed
    // and leave the outputs unknown until a clock edge.
    initial begin
        int number;
        #0 assert_reset();
        #1800 running = 1'b1;
        #3000 release_reset();
        for (number = 0; number < RESETS; number = number + 1)
            reset_at_random(number);
        wait (edges == RUN_CYCLES);
        $display("logic_reset: %0d resets, %0d samples of %0d output bits", RESETS + 1, samples, $bits(outputs));
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
