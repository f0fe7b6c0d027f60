// ----------------------------------------------------------------------------
// activity_dump.sv: switching activity of the routed controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// A second top beside kabsar_ctrl_tb. Cycle 74 starts the fourth conversion
// of a run, and only the testbench's last run, which converts freely, gets
// that far, so the window holds five whole conversions and no reset.
module activity_dump;

    localparam int  FIRST_CYCLE = 74;
    localparam real WINDOW_NS   = 100_000.0;

    // Depth 2 takes the pins of every cell, which read_vcd maps onto the
    // netlist. The run ends with the window, ahead of the testbench's later
    // runs and its summary, which the power figure does not need.
    initial begin
        wait (kabsar_ctrl_tb.cycle == FIRST_CYCLE);
        $dumpfile("activity.vcd");
        $dumpvars(2, kabsar_ctrl_tb.dut);
        #(WINDOW_NS);
        $display("activity_dump: window closed");
        $finish;
    end

endmodule
