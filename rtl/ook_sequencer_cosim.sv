`timescale 1ps / 1ps

// d_cosim hands vector bits over MSB first, in the order of the instance's brackets
module ook_sequencer_cosim (
    input  logic [10:0] inputs,
    output logic [1:0]  outputs
);

    ook_sequencer sequencer (
        .clk   (inputs[10]),
        .rst_n (inputs[9]),
        .load  (inputs[8]),
        .data  (inputs[7:0]),
        .trig  (outputs[1]),
        .busy  (outputs[0])
    );

endmodule
