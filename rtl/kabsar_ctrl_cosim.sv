// ----------------------------------------------------------------------------
// kabsar_ctrl_cosim.sv: controller wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
//
// The d_cosim vectors list each port most significant bit first, ports in
// the order declared here. The outputs are split in three ports because the
// Icarus shim handles at most 32 bits a port.
//
//   Input vector (5 nodes)          Output vector (48 nodes)
//   node  port bit     signal       node    port bit          signal
//   0     inputs[4]    clk          0       core[23]          samp_top
//   1     inputs[3]    rst_n        1       core[22]          samp_in
//   2     inputs[2]    comp         2       core[21]          ref_en
//   3     inputs[1]    tri_level    3..12   core[20:11]       dac[9:0]
//   4     inputs[0]    start        13      core[10]          comp_clk
//                                   14..18  core[9:5]         trim_p[4:0]
//                                   19..23  core[4:0]         trim_n[4:0]
//                                   24..34  park[10:0]        mid[10:0]
//                                   35..44  status[12:3]      data[9:0]
//                                   45      status[2]         valid
//                                   46      status[1]         cal_done
//                                   47      status[0]         sampling
//
// Nodes 0 to 34 follow the control ports of kabsar_core in order.

`timescale 1ns / 1ps

module kabsar_ctrl_cosim (
    input  logic [4:0]  inputs,
    output logic [23:0] core,
    output logic [10:0] park,
    output logic [12:0] status
);

    kabsar_ctrl ctrl (
        .clk       (inputs[4]),
        .rst_n     (inputs[3]),
        .comp      (inputs[2]),
        .tri_level (inputs[1]),
        .start     (inputs[0]),
        .samp_top  (core[23]),
        .samp_in   (core[22]),
        .ref_en    (core[21]),
        .dac       (core[20:11]),
        .mid       (park),
        .comp_clk  (core[10]),
        .trim_p    (core[9:5]),
        .trim_n    (core[4:0]),
        .data      (status[12:3]),
        .valid     (status[2]),
        .cal_done  (status[1]),
        .sampling  (status[0])
    );

endmodule
