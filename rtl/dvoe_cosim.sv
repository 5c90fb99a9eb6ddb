// DVOE logic for ngspice d_cosim
`timescale 1ns/1ps

// Keep exactly one input and one output vector, because d_cosim maps ports by position.
module dvoe_cosim (
    input  logic [17:0] din,
    output logic [10:0] dout
);

    dvoe_logic logic_core (
        .CLK     (din[0]),
        .PD      (din[1]),
        .STE     (din[2]),
        .STO     (din[3]),
        .E       (din[10:4]),
        .O       (din[17:11]),
        .U       (dout[6:0]),
        .DOUT    (dout[9:7]),
        .RST_INT (dout[10])
    );

endmodule
