`timescale 1ns / 1ps

// d_cosim maps one vector each way, so the ports are packed here
module tail_sar_cosim (
    input  logic [9:0] inputs,
    output logic [5:0] outputs
);

    tail_sar sequencer (
        .clk      (inputs[9]),
        .rst_n    (inputs[8]),
        .start    (inputs[7]),
        .above    (inputs[6]),
        .tail_sel (inputs[5]),
        .tail_set (inputs[4:0]),
        .tail     (outputs[5:1]),
        .done     (outputs[0])
    );

endmodule
