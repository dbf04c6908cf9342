// Tuning register for XSPICE co-simulation

`timescale 1ns / 1ps

module tune_ctrl_cosim (
    input  logic [10:0] pins_in,   // clk, rst_n, load, coarse_in[3:0], fine_in[3:0]
    output logic [13:0] pins_out   // coarse[3:0], fine[3:0], en[5:0], reset bits inverted
);

    // Reset word of coarse, fine and en
    localparam logic [13:0] RESET_WORD = {4'd5, 4'd8, 6'b001000};

    logic [3:0] coarse;
    logic [3:0] fine;
    logic [5:0] en;

    tune_ctrl register (
        .clk       (pins_in[10]),
        .rst_n     (pins_in[9]),
        .load      (pins_in[8]),
        .coarse_in (pins_in[7:4]),
        .fine_in   (pins_in[3:0]),
        .coarse    (coarse),
        .fine      (fine),
        .en        (en)
    );

    // Invert the bits that are high in reset
    // d_cosim drives every output low until its first time step, so the netlist
    // inverts these bits back and the operating point sees the reset code.
    assign pins_out = {coarse, fine, en} ^ RESET_WORD;

endmodule
