// ---------------------------------------------------------------------------------------------------------
// benches/dec_reset_tb.sv: decimator reset with the clock stopped
// ---------------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dec_reset_tb;

    // ---------------------------------------------------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------------------------------------------------
    localparam real HALF_NS = 15258.789;    // 32.768 kHz

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bs = 1'b1;
    logic [2:0]  win_sel = 3'd0;
    logic [31:0] acc;
    logic [16:0] win_count;
    logic        win_valid;

    argic_dec dut (
        .clk(clk), .rst_n(rst_n), .bs(bs), .win_sel(win_sel),
        .acc(acc), .win_count(win_count), .win_valid(win_valid)
    );

    // ---------------------------------------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------------------------------------
    // unknown_outputs counts output bits that are X or Z, or not at their reset value, summed over the
    // check points. A point that expects counting checks acc alone.
    int unknown_outputs = 0;
    int checks = 0;

    task automatic expect_reset(input string label);
        logic [49:0] outputs;
        int bad;
        outputs = {acc, win_count, win_valid};
        bad = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0) bad++;
        unknown_outputs += bad;
        checks++;
        $display("%-44s acc=%h win_count=%h win_valid=%b  bad bits %0d", label, acc, win_count, win_valid, bad);
    endtask

    task automatic expect_acc(input string label, input logic [31:0] want);
        int bad;
        bad = 0;
        for (int i = 0; i < 32; i++)
            if (acc[i] !== want[i]) bad++;
        unknown_outputs += bad;
        checks++;
        $display("%-44s acc=%h want %h  bad bits %0d", label, acc, want, bad);
    endtask

    task automatic edge_clk();
        #(HALF_NS) clk = 1'b1;
        #(HALF_NS) clk = 1'b0;
    endtask

    // ---------------------------------------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------------------------------------
    initial begin
        // power-up: clock stopped, reset asserted, no edge at all
        #1000 rst_n = 1'b0;
        #1000 expect_reset("reset asserted, no clock edge");

        // release before the first edge
        #1000 rst_n = 1'b1;
        #1000 expect_reset("released, no clock edge yet");

        // two edges through the synchroniser, count on the third
        edge_clk();
        expect_reset("released, 1 edge");
        edge_clk();
        expect_reset("released, 2 edges");
        edge_clk();
        expect_acc("released, 3 edges, bs = 1", 32'd1);
        for (int i = 0; i < 300; i++) edge_clk();
        expect_acc("released, 303 edges, bs = 1", 32'd301);

        // second reset with the clock stopped high, then low
        #(HALF_NS) clk = 1'b1;
        #1000 rst_n = 1'b0;
        #1000 expect_reset("reset again, clock stopped high");
        #1000 clk = 1'b0;
        #1000 rst_n = 1'b1;
        #1000 expect_reset("released again, no clock edge yet");
        edge_clk();
        edge_clk();
        expect_reset("released again, 2 edges");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
