// Tuning register reset test

`timescale 1ns / 1ps

module tune_ctrl_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       load;
    logic [3:0] coarse_in;
    logic [3:0] fine_in;
    logic [3:0] coarse;
    logic [3:0] fine;
    logic [5:0] en;

    int checks;
    int failures;

    tune_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .load(load),
        .coarse_in(coarse_in),
        .fine_in(fine_in),
        .coarse(coarse),
        .fine(fine),
        .en(en)
    );

    task automatic tick();
        #5 clk = 1'b1;
        #5 clk = 1'b0;
    endtask

    // Count every output bit that is x or z
    task automatic check_known(input string label);
        logic [13:0] outputs;
        int unknown;
        outputs = {coarse, fine, en};
        unknown = 0;
        for (int index = 0; index < 14; index++) begin
            checks++;
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
        end
        if (unknown > 0)
            $display("FAIL %s: %0d unknown output bits (coarse %b fine %b en %b)",
                     label, unknown, coarse, fine, en);
        failures += unknown;
    endtask

    // Leave the code inputs unknown, so only the reset can set the outputs
    initial begin
        checks = 0;
        failures = 0;
        clk = 1'b0;
        rst_n = 1'b1;
        load = 1'b0;
        coarse_in = 4'bx;
        fine_in = 4'bx;

        $display("reset test: rst_n low with no clock edge");
        #2 rst_n = 1'b0;
        #1;
        check_known("reset asserted, no edge");

        $display("reset test: three clock edges in reset");
        repeat (3) tick();
        check_known("reset held over three edges");

        $display("reset test: release, eight clock edges with load low");
        #2 rst_n = 1'b1;
        repeat (8) begin
            tick();
            check_known("after release, load low");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
