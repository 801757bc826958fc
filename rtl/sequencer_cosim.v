// The sequencer's ports as one input and one output vector, in the order of the d_cosim
// instance, because the Verilator shim orders separate ports by its own rule.
module sequencer_cosim (
    input  wire [4:0] inputs,
    output wire [3:0] outputs
);

    sequencer logic_block (
        .clk       (inputs[4]),
        .rst_n     (inputs[3]),
        .disc      (inputs[2]),
        .long_pulse(inputs[1]),
        .ack       (inputs[0]),
        .ready     (outputs[3]),
        .pileup    (outputs[2]),
        .bleed_en  (outputs[1]),
        .hold_reset(outputs[0])
    );

endmodule
