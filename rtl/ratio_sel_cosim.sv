// ----------------------------------------------------------------------------
// ratio_sel_cosim.sv   ratio_sel on one input and one output vector
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ratio_sel_cosim (
    input  logic [3:0]  inputs,
    output logic [35:0] outputs
);

    ratio_sel logic_core (
        .clk16  (inputs[3]),
        .rst_n  (inputs[2]),
        .vin_hi (inputs[1]),
        .nomiss (inputs[0]),
        .ratio  (outputs[35:34]),
        .half   (outputs[33]),
        .chg    (outputs[32]),
        .run    (outputs[31]),
        .vsel   (outputs[30:24]),
        .p1     (outputs[23:12]),
        .p2     (outputs[11:0])
    );

endmodule
