// Neefil tuning register

`timescale 1ns / 1ps

module tune_ctrl (
    input  logic       clk,        // register clock
    input  logic       rst_n,      // asynchronous reset, active low
    input  logic       load,       // load strobe, sampled on the rising clock edge
    input  logic [3:0] coarse_in,  // coarse code to load, 0 to 10 (11 to 15 read as 10)
    input  logic [3:0] fine_in,    // fine code to load, 0 to 15
    output logic [3:0] coarse,     // coarse code in force, for read-back
    output logic [3:0] fine,       // fine code pins fine[3:0] of the filter
    output logic [5:0] en          // weight enables en[5:0] of the filter
);

    localparam logic [3:0] COARSE_TOP   = 4'd10;
    localparam logic [3:0] COARSE_RESET = 4'd5;
    localparam logic [3:0] FINE_RESET   = 4'd8;

    // Decode a coarse code to its weight enables
    // The division is x^n with n = 10 - code. Odd n enables the one weight x^n, even n
    // every weight below x^(n+1), whose sum is x^n because x^2 = x + 1.
    function automatic logic [5:0] decode(input logic [3:0] code);
        case (code)
            4'd0:    decode = 6'b111111;  // x^10 = 1 + x + x^3 + x^5 + x^7 + x^9
            4'd1:    decode = 6'b100000;  // x^9
            4'd2:    decode = 6'b011111;  // x^8
            4'd3:    decode = 6'b010000;  // x^7
            4'd4:    decode = 6'b001111;  // x^6
            4'd5:    decode = 6'b001000;  // x^5
            4'd6:    decode = 6'b000111;  // x^4
            4'd7:    decode = 6'b000100;  // x^3
            4'd8:    decode = 6'b000011;  // x^2
            4'd9:    decode = 6'b000010;  // x
            default: decode = 6'b000001;  // 1, code 10 and the clamped codes 11 to 15
        endcase
    endfunction

    // Synchronise the reset release
    // Reset asserts at once and releases on the second clock edge, so every register
    // leaves reset on the same edge.
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    wire rst_sync_n = rst_sync[1];

    // Clamp codes 11 to 15 to the top code
    // No code may turn every weight off.
    wire [3:0] coarse_next = (coarse_in > COARSE_TOP) ? COARSE_TOP : coarse_in;

    // Register the codes on the load strobe
    // The enables are decoded ahead of their register, so the pins come straight from
    // flip-flops and never glitch.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            coarse <= COARSE_RESET;
            fine   <= FINE_RESET;
            en     <= decode(COARSE_RESET);
        end else if (load) begin
            coarse <= coarse_next;
            fine   <= fine_in;
            en     <= decode(coarse_next);
        end
    end

endmodule
