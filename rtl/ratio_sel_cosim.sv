// ----------------------------------------------------------------------------
// ratio_sel_cosim.sv   ratio_sel on one input and one output vector
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice's Verilator shim garbles an output vector wider than 32 bits, so
// the four pattern bits that never vary independently stay off the vector:
// p1[12], p2[2] and p2[1] are low in every pattern and p1[2] equals p1[1].
// The co-simulated view ties or shares them with kit cells.
module ratio_sel_cosim (
    input  logic [3:0]  inputs,
    output logic [31:0] outputs
);

    logic [12:1] p1;
    logic [12:1] p2;

    ratio_sel logic_core (
        .clk16  (inputs[3]),
        .rst_n  (inputs[2]),
        .vin_hi (inputs[1]),
        .nomiss (inputs[0]),
        .ratio  (outputs[31:30]),
        .half   (outputs[29]),
        .chg    (outputs[28]),
        .run    (outputs[27]),
        .vsel   (outputs[26:20]),
        .p1     (p1),
        .p2     (p2)
    );

    assign outputs[19:10] = {p1[11:3], p1[1]};
    assign outputs[9:0]   = p2[12:3];

endmodule
