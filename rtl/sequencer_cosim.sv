// Sequencer with one input and one output vector, for d_cosim in ngspice.
`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [3:0]  din,
    output logic [17:0] dout
);

    sequencer core (
        .clk        (din[3]),
        .rst_n      (din[2]),
        .dh         (din[1]),
        .dl         (din[0]),
        .reset_mode (dout[17]),
        .count_mode (dout[16]),
        .adjust_mode(dout[15]),
        .cyclic_mode(dout[14]),
        .side       (dout[13]),
        .valid      (dout[12]),
        .code       (dout[11:0])
    );

endmodule
