// One input and one output vector around diam_ctrl, for ngspice's d_cosim.
`timescale 1ns/1ps

module diam_ctrl_cosim (
    input  logic [5:0] control,
    output logic [6:0] drive
);

    diam_ctrl ctrl (
        .clk   (control[5]),
        .rst_n (control[4]),
        .gain  (control[3:1]),
        .tm    (control[0]),
        .sel   (drive[6:2]),
        .tmode (drive[1]),
        .pre   (drive[0])
    );

endmodule
