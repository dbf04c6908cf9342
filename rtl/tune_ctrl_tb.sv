// Tuning register testbench

`timescale 1ns / 1ps

module tune_ctrl_tb;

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
    int edges;

    logic [5:0] expected_en [16];
    logic [3:0] model_coarse;
    logic [3:0] model_fine;
    logic [15:0] lfsr;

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

    always @(posedge clk) edges++;

    // Golden ratio to an integer power
    function automatic real golden_power(input int exponent);
        real ratio;
        real result;
        ratio = (1.0 + $sqrt(5.0)) / 2.0;
        result = 1.0;
        for (int step = 0; step < exponent; step++) result = result * ratio;
        return result;
    endfunction

    // Reference decoder
    // The weights are 1, x, x^3, x^5, x^7 and x^9 on en[0] to en[5]. The model searches every
    // enable pattern for the one whose weight sum equals the division x^(10 - code), and a code
    // with no pattern or with two is counted as a failure of the model itself.
    function automatic logic [5:0] reference_en(input int code);
        int top;
        int hits;
        real target;
        real total;
        logic [5:0] pattern;
        logic [5:0] found;

        top = (code > 10) ? 10 : code;
        target = golden_power(10 - top);
        hits = 0;
        found = '0;
        for (int candidate = 1; candidate < 64; candidate++) begin
            pattern = candidate[5:0];
            total = 0.0;
            for (int weight = 0; weight < 6; weight++)
                if (pattern[weight]) total = total + golden_power((weight == 0) ? 0 : 2 * weight - 1);
            if ((total - target) < 1e-9 * target && (target - total) < 1e-9 * target) begin
                hits++;
                found = pattern;
            end
        end
        if (hits != 1) begin
            $display("FAIL model: code %0d has %0d enable patterns", code, hits);
            failures++;
        end
        return found;
    endfunction

    // One clock cycle, inputs change while clk is low
    task automatic tick();
        #5 clk = 1'b1;
        #5 clk = 1'b0;
    endtask

    // Compare the outputs with an expected state
    task automatic check(input string label, input logic [3:0] want_coarse,
                         input logic [3:0] want_fine, input logic [5:0] want_en);
        checks++;
        if (coarse !== want_coarse || fine !== want_fine || en !== want_en) begin
            failures++;
            $display("FAIL %s: coarse %0d fine %0d en %b, expected coarse %0d fine %0d en %b",
                     label, coarse, fine, en, want_coarse, want_fine, want_en);
        end
    endtask

    task automatic check_reset(input string label);
        check(label, 4'd5, 4'd8, 6'b001000);
    endtask

    task automatic check_model(input string label);
        check(label, model_coarse, model_fine, expected_en[model_coarse]);
    endtask

    // Register the model state as the register should
    task automatic model_load(input logic [3:0] code, input logic [3:0] fine_code);
        model_coarse = (code > 4'd10) ? 4'd10 : code;
        model_fine = fine_code;
    endtask

    task automatic load_code(input logic [3:0] code, input logic [3:0] fine_code);
        coarse_in = code;
        fine_in = fine_code;
        load = 1'b1;
        tick();
        load = 1'b0;
        model_load(code, fine_code);
    endtask

    // Assert reset between clock edges and check it took hold with no edge
    task automatic assert_reset(input string level);
        int edges_before;
        edges_before = edges;
        rst_n = 1'b0;
        #1;
        check_reset({"reset asserted with clk ", level});
        if (edges != edges_before) begin
            $display("FAIL reset: a clock edge fell inside the clock-%s assertion", level);
            failures++;
        end
    endtask

    // Step a 16-bit maximal-length LFSR
    task automatic next_random();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]};
    endtask

    initial begin
        checks = 0;
        failures = 0;
        edges = 0;
        clk = 1'b0;
        rst_n = 1'b1;
        load = 1'b0;
        coarse_in = 4'd0;
        fine_in = 4'd0;
        lfsr = 16'hACE1;

        // Build the reference table
        $display("building the reference decoder from the golden-ratio weights");
        for (int code = 0; code < 16; code++) expected_en[code] = reference_en(code);
        if (expected_en[5] !== 6'b001000) begin
            $display("FAIL model: code 5 decodes to %b, the reset enables are 001000", expected_en[5]);
            failures++;
        end

        // Assert reset with no clock edge
        $display("reset: asynchronous assertion before any clock edge");
        #2 rst_n = 1'b0;
        #1;
        check_reset("reset asserted with no clock edge");
        if (edges != 0) begin
            $display("FAIL reset: %0d clock edges before the first reset check", edges);
            failures++;
        end

        // Ignore loads while reset is held
        $display("reset: loads ignored while rst_n is low");
        coarse_in = 4'd2;
        fine_in = 4'd3;
        load = 1'b1;
        repeat (3) begin
            tick();
            check_reset("load while rst_n is low");
        end

        // Release reset with the load strobe held high
        // The internal reset deasserts on the second rising edge after rst_n rises, so the
        // held load is ignored on the first two edges and taken on the third.
        $display("reset: release on the second clock edge after rst_n rises");
        #2 rst_n = 1'b1;
        #1;
        check_reset("rst_n high, no edge yet");
        tick();
        check_reset("first edge after release");
        tick();
        check_reset("second edge after release");
        tick();
        model_load(4'd2, 4'd3);
        check_model("third edge after release");
        load = 1'b0;

        // Assert reset between edges, clock low
        $display("reset: asynchronous assertion with the clock low");
        #2;
        assert_reset("low");

        // Recover and assert again with the clock high
        $display("reset: asynchronous assertion with the clock high");
        #1 rst_n = 1'b1;
        repeat (2) tick();
        load_code(4'd9, 4'd14);
        check_model("load after the second release");
        #5 clk = 1'b1;
        #1;
        assert_reset("high");
        #3 clk = 1'b0;
        #2 rst_n = 1'b1;
        repeat (2) tick();
        check_reset("idle after the third release");

        // Load every coarse code with four fine codes each
        // The first fine code of each coarse code is 5 c + 3 modulo 16, which takes all 16
        // values over the 16 coarse codes.
        $display("load: every coarse code 0 to 15, four fine codes each, holds with load low");
        for (int code = 0; code < 16; code++) begin
            for (int pass = 0; pass < 4; pass++) begin
                load_code(code[3:0], 4'((5 * code + 7 * pass + 3) % 16));
                check_model((code > 10) ? "clamped load" : "load");

                // Hold with load low and other inputs
                coarse_in = 4'((code + 7 + pass) % 16);
                fine_in = ~fine_in;
                repeat (2) begin
                    tick();
                    check_model("hold with load low");
                end
            end
        end

        // Strobe load between rising edges only
        $display("load: strobe that spans no rising edge");
        coarse_in = 4'd1;
        fine_in = 4'd6;
        #5 clk = 1'b1;
        #1 load = 1'b1;
        #3 load = 1'b0;
        #1 clk = 1'b0;
        #5;
        check_model("load strobe with no rising edge");

        // Random loads against the model register
        $display("load: 300 pseudo-random cycles, seed ACE1");
        for (int cycle = 0; cycle < 300; cycle++) begin
            next_random();
            coarse_in = lfsr[3:0];
            fine_in = lfsr[7:4];
            load = lfsr[8] | lfsr[9];
            if (load) model_load(coarse_in, fine_in);
            tick();
            check_model(load ? "random load" : "random hold");
        end
        load = 1'b0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
