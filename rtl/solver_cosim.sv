// Wrapper for ngspice's d_cosim. vlnggen reorders ports, so every input is
// packed into one vector and every output into another. d_cosim numbers the
// bits of each vector from the most significant one.

module solver_cosim (
    input  logic [15:0] pins_in,
    output logic [31:0] pins_out
);

    solver core (
        .clk   (pins_in[15]),
        .rst_n (pins_in[14]),
        .en    (pins_in[13]),
        .dphi  (pins_in[12:0]),
        .code  (pins_out)
    );

endmodule
