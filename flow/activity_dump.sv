// ----------------------------------------------------------------------------
// activity_dump.sv: switching activity of the routed controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// A second top beside kabsar_ctrl_tb. Cycle 74 starts the fourth conversion
// of a run, and the testbench's last run, the only conventional one with
// start tied high that gets that far, holds the window: five whole
// conversions and no reset.
module activity_dump;

    localparam int  FIRST_CYCLE = 74;
    localparam real WINDOW_NS   = 100_000.0;

    int  conversions = 0;
    bit  dumping     = 1'b0;
    bit  start_fell  = 1'b0;

    always @(negedge kabsar_ctrl_tb.dut.samp_top)
        if (dumping)
            conversions = conversions + 1;

    always @(negedge kabsar_ctrl_tb.start)
        if (dumping)
            start_fell = 1'b1;

    // Depth 2 takes the pins of every cell, which read_vcd maps onto the
    // netlist. The run ends with the window, ahead of the testbench's later
    // runs and its summary, which the power figure does not need.
    initial begin
        wait (kabsar_ctrl_tb.cycle == FIRST_CYCLE && !kabsar_ctrl_tb.tri_expected && !kabsar_ctrl_tb.pulsed);
        $dumpfile("activity.vcd");
        $dumpvars(2, kabsar_ctrl_tb.dut);
        dumping = 1'b1;
        #(WINDOW_NS);
        $display("activity_dump: window closed after %0.0f ns, %0d conversions, start %s",
                 WINDOW_NS, conversions, start_fell || kabsar_ctrl_tb.start !== 1'b1 ? "fell" : "high throughout");
        $finish;
    end

endmodule
