// Tuner wrapper for d_cosim

module tuner_cosim (
    input  logic [10:0] inputs,
    output logic [12:0] outputs
);

    tuner core (
        .clk      (inputs[0]),
        .rst_n    (inputs[1]),
        .dec      (inputs[2]),
        .done     (inputs[3]),
        .mode     (inputs[5:4]),
        .code_in  (inputs[10:6]),
        .code     (outputs[4:0]),
        .code_out (outputs[12:8]),
        .track_a  (outputs[5]),
        .track_b  (outputs[6]),
        .latch    (outputs[7])
    );

endmodule
