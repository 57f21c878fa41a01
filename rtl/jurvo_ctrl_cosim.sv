// Jurvo conversion control for d_cosim

`timescale 1ns/1ps

module jurvo_ctrl_cosim (
    input  logic [5:0]  inputs,
    output logic [23:0] controls,
    output logic [10:0] results
);

    // The first node on the d_cosim instance is the MSB of the first port, and the
    // outputs continue from controls into results. The outputs are split in two
    // because the Icarus bridge handles at most 32 bits in one port.
    jurvo_ctrl ctrl (
        .PD     (inputs[5]),
        .CLKI   (inputs[4]),
        .READY1 (inputs[3]),
        .Q1     (inputs[2]),
        .READY2 (inputs[1]),
        .Q2     (inputs[0]),
        .SP     (controls[23]),
        .AMPREQ (controls[22]),
        .GO1    (controls[21]),
        .GO2    (controls[20]),
        .UP1    (controls[19:15]),
        .DN1    (controls[14:10]),
        .UP2    (controls[9:5]),
        .DN2    (controls[4:0]),
        .DOUT   (results[10:1]),
        .DVALID (results[0])
    );

endmodule
