// ----------------------------------------------------------------------------
// ratio_sel_cosim.sv   ratio_sel on one input and one output vector
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Every output leaves inverted, because the co-simulated view restores it
// through a kit inverter before it reaches an analog pin.
module ratio_sel_cosim (
    input  logic [3:0]  inputs,
    output logic [23:0] outputs
);

    logic [1:0]  ratio;
    logic        half;
    logic        hold;
    logic        boost;
    logic        vclk;
    logic [7:1]  vsel;
    logic [10:0] bits;

    ratio_sel logic_core (
        .clk     (inputs[3]),
        .rst_n   (inputs[2]),
        .vin_hi  (inputs[1]),
        .req     (inputs[0]),
        .ratio   (ratio),
        .half    (half),
        .hold    (hold),
        .boost   (boost),
        .vclk    (vclk),
        .vsel    (vsel),
        .bits    (bits)
    );

    assign outputs = ~{ratio, half, hold, boost, vclk, vsel, bits};

endmodule
