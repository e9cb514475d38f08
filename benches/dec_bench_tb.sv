// ---------------------------------------------------------------------------------------------------------
// benches/dec_bench_tb.sv: decimator self-checking bench around the model
// ---------------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dec_bench_tb;

    // ---------------------------------------------------------------------------------------------------------
    // Model and decimator
    // ---------------------------------------------------------------------------------------------------------
    localparam real HALF_NS  = 15258.789;   // 32.768 kHz
    localparam real FS       = 0.25e-6;
    localparam int  TOL      = 4;            // window count against N i_in / FS
    localparam int  MAX_SHOW = 50;           // failure lines printed

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [2:0]  win_sel = 3'd0;
    real         i_in = 0.0;
    logic        bs;
    logic [31:0] acc;
    logic [16:0] win_count;
    logic        win_valid;

    argic_model loop (
        .clk(clk), .rst_n(rst_n), .fben(1'b1), .trim(6'd32), .i_in(i_in), .bs(bs)
    );

    argic_dec dut (
        .clk(clk), .rst_n(rst_n), .bs(bs), .win_sel(win_sel),
        .acc(acc), .win_count(win_count), .win_valid(win_valid)
    );

    // ---------------------------------------------------------------------------------------------------------
    // Reference tally
    // ---------------------------------------------------------------------------------------------------------
    // The bench's own count of bs, sampled at the rising edge as the decimator samples it. Counting starts
    // on the third rising edge after rst_n rises. A window closes on the clock on which its length is
    // reached, or on the next clock once a shorter win_sel leaves it already past its end.
    int unsigned ref_acc    = 0;
    int          ref_win    = 0;     // window total so far
    int          ref_count  = 0;     // last closed window total
    int          ref_phase  = 0;     // clocks in the window so far
    bit          ref_valid  = 1'b0;
    int          sync_edges = 0;

    bit  whole      = 1'b0;          // window ran at one win_sel and one input
    real win_input  = 0.0;
    int  windows    = 0;
    int  valid_seen = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_acc    = 0;
            ref_win    = 0;
            ref_count  = 0;
            ref_phase  = 0;
            ref_valid  = 1'b0;
            sync_edges = 0;
        end else if (sync_edges < 2) begin
            sync_edges++;
        end else begin
            ref_acc   = ref_acc + (bs ? 32'd1 : 32'hFFFF_FFFF);
            ref_win   = ref_win + (bs ? 1 : -1);
            ref_valid = 1'b0;
            ref_phase++;
            if (ref_phase >= (256 << win_sel)) begin
                ref_count = ref_win;
                ref_valid = 1'b1;
                ref_win   = 0;
                ref_phase = 0;
            end
        end
    end

    // ---------------------------------------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------------------------------------
    int failures = 0;
    int clocks = 0;
    always @(posedge clk) clocks++;

    function automatic void fail(input string check, input string text);
        failures++;
        if (failures <= MAX_SHOW) $display("FAIL %s at clock %0d: %s", check, clocks, text);
    endfunction

    // Outputs against the tally at every falling edge, half a clock after the decimator's update.
    always @(negedge clk) begin
        if (^{acc, win_count, win_valid} === 1'bx)
            fail("known", $sformatf("acc=%h win_count=%h win_valid=%b", acc, win_count, win_valid));
        if (acc !== ref_acc)
            fail("acc", $sformatf("acc=%h tally %h", acc, ref_acc));
        if (win_valid !== ref_valid)
            fail("win_valid", $sformatf("win_valid=%b expected %b (win_sel %0d)", win_valid, ref_valid, win_sel));
        if ($signed(win_count) !== ref_count)
            fail("win_count", $sformatf("win_count=%0d tally %0d", $signed(win_count), ref_count));
        if (win_valid === 1'b1) begin
            valid_seen++;
            if (whole) check_sign(ref_count);
        end
    end

    // A whole window's count against its input: the sign, and N i_in / FS within the loop's own residue.
    function automatic void check_sign(input int count);
        int  length;
        real ideal;
        length = 256 << win_sel;
        ideal  = length * win_input / FS;
        windows++;
        $display("window %0d: win_sel %0d, i_in %+.4f FS, win_count %0d, ideal %.1f",
                 windows, win_sel, win_input / FS, count, ideal);
        if ((win_input > 0.0 && count <= 0) || (win_input < 0.0 && count >= 0))
            fail("sign", $sformatf("win_count %0d for i_in %+.4f FS", count, win_input / FS));
        if (count - ideal > TOL || ideal - count > TOL)
            fail("ideal", $sformatf("win_count %0d, N i_in / FS = %.1f", count, ideal));
    endfunction

    // ---------------------------------------------------------------------------------------------------------
    // Stimulus steps
    // ---------------------------------------------------------------------------------------------------------
    // The #0 lets the falling-edge checks run before the caller changes any input.
    task automatic run_clocks(input int n);
        repeat (n) begin
            #(HALF_NS) clk = 1'b1;
            #(HALF_NS) clk = 1'b0;
            #0;
        end
    endtask

    // Run to the falling edge after the next win_valid, a window boundary.
    task automatic to_boundary();
        int guard;
        guard = 0;
        do begin
            run_clocks(1);
            guard++;
        end while (win_valid !== 1'b1 && guard <= 40000);
        if (guard > 40000) fail("boundary", "no win_valid within 40000 clocks");
    endtask

    // Whole windows at one setting, each at its own input; exactly one win_valid per window.
    task automatic windows_at(input int sel, input real first, input real second);
        real inputs[2];
        inputs = '{first, second};
        win_sel = 3'(sel);
        foreach (inputs[k]) begin
            i_in      = inputs[k] * FS;
            win_input = i_in;
            whole     = 1'b1;
            valid_seen = 0;
            run_clocks((256 << sel) - 1);
            if (valid_seen != 0)
                fail("one_valid", $sformatf("win_sel %0d: win_valid %0d times before the window's end", sel, valid_seen));
            run_clocks(1);
            if (valid_seen != 1)
                fail("one_valid", $sformatf("win_sel %0d: win_valid %0d times in one window", sel, valid_seen));
        end
        whole = 1'b0;
    endtask

    // Accumulator preloaded near a wrap in both the decimator and the tally, then run across it. The
    // falling-edge checks compare every clock; here the run must also have crossed the wrap.
    task automatic wrap_from(input logic [31:0] start, input real level, input int n);
        int moved;
        bit up_wrap, down_wrap;    // signed or unsigned
        dut.acc = start;
        ref_acc = start;
        i_in    = level * FS;
        run_clocks(n);
        moved = $signed(acc - start);
        $display("wrap from %h at %+.2f FS over %0d clocks: acc %h, moved %0d", start, level, n, acc, moved);
        up_wrap   = $signed(acc) < $signed(start) || acc < start;
        down_wrap = $signed(acc) > $signed(start) || acc > start;
        if ((level > 0.0 && (moved <= 0 || !up_wrap)) || (level < 0.0 && (moved >= 0 || !down_wrap)))
            fail("wrap", $sformatf("acc %h from %h at %+.2f FS did not wrap", acc, start, level));
    endtask

    // ---------------------------------------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------------------------------------
    initial begin
        // reset with the clock stopped, release, first window at win_sel 0
        #1000 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        run_clocks(2);

        // every window length, both signs and zero, two whole windows each
        windows_at(0, +0.40, -0.40);
        windows_at(1,  0.00, +0.10);
        windows_at(2, -0.10,  0.00);
        windows_at(3, +0.75, -0.25);
        windows_at(4, -0.75, +0.25);
        windows_at(5, +0.01, -0.01);
        windows_at(6, -0.50, +0.50);
        windows_at(7, +0.98, -0.98);

        // window phase: a shorter win_sel mid-window closes the window at once, a longer one extends it
        win_sel = 3'd7;
        i_in    = 0.3 * FS;
        run_clocks(20000);
        win_sel = 3'd0;
        run_clocks(1);
        if (win_valid !== 1'b1) fail("shorten", "win_sel 7 to 0 at clock 20000 of a window: no win_valid on the next clock");
        run_clocks(100);
        win_sel = 3'd2;
        run_clocks(1024);
        to_boundary();
        windows_at(2, +0.3, -0.3);

        // accumulator wrap, both ways and through zero
        wrap_from(32'h7FFF_FF00, +0.5, 1024);
        wrap_from(32'h8000_0100, -0.5, 1024);
        wrap_from(32'h0000_0080, -0.5,  512);
        wrap_from(32'hFFFF_FF80, +0.5,  512);

        // reset once more while counting
        run_clocks(10);
        rst_n = 1'b0;
        #1000;
        if (acc !== 32'd0 || win_count !== 17'd0 || win_valid !== 1'b0)
            fail("reset", $sformatf("acc=%h win_count=%h win_valid=%b in reset", acc, win_count, win_valid));
        rst_n = 1'b1;
        run_clocks(300);

        $display("clocks = %0d", clocks);
        $display("whole_windows = %0d", windows);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
