// Sequencer wrapper for ngspice co-simulation

// vlnggen orders the ports of a module by its own rule, so the deck sees one input vector and one
// output vector, each most significant bit first.
module sequencer_cosim (
    input  logic [10:0] pins_in,
    output logic [5:0]  pins_out
);

    logic [3:0] lb_step;
    logic       strobe;
    logic       done;

    sequencer dut (
        .ref_clk    (pins_in[10]),
        .rst_n      (pins_in[9]),
        .test_en    (pins_in[8]),
        .hold_count (pins_in[7:0]),
        .lb_step    (lb_step),
        .strobe     (strobe),
        .done       (done)
    );

    assign pins_out = {lb_step, strobe, done};

endmodule
