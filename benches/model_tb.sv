// ---------------------------------------------------------------------------------------------------------
// model_tb.sv: Icarus bench around the real-number model
// ---------------------------------------------------------------------------------------------------------
// The clock and reset follow the macro decks (benches/macro_bench.py): CLK rises at (k + 1/2) T, rst_n
// rises at 1.5 T + 2 us, and the macro's phase-2 windows sit from (2 + k) T to (2.5 + k) T. Window k is
// read at its middle: s[k] and BS = y[k], the same points that argic.residue reads on the transistors.
// Plusargs: +code (trim, default 32), +fben (default 1), +iin (A, default 0), +clocks (N, default 256),
// +trace (one "state" line a window). Always printed: "summary N sum(y[0..N-1]) s[0] s[N] bs[N]", "done".
`timescale 1ns / 1ps

module model_tb;
    parameter real OFFSET   = 0.0;
    parameter real GAIN_ERR = 0.0;
    parameter real HD2      = 0.0;
    parameter real RHO      = 1.0;
    parameter real DAC_ERR  = 0.0;

    localparam real T = 1.0e9 / 32768.0;   // ns

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       fben  = 1'b1;
    logic [5:0] trim  = 6'd32;
    real        i_in  = 0.0;
    logic       bs;

    argic_model #(.OFFSET(OFFSET), .GAIN_ERR(GAIN_ERR), .HD2(HD2), .RHO(RHO), .DAC_ERR(DAC_ERR)) dut (
        .clk(clk), .rst_n(rst_n), .fben(fben), .trim(trim), .i_in(i_in), .bs(bs)
    );

    // ---- clock and reset ----
    always begin
        #(T / 2.0) clk = 1'b1;
        #(T / 2.0) clk = 1'b0;
    end

    initial begin
        #(1.5 * T + 2000.0) rst_n = 1'b1;
    end

    // ---- run ----
    int  code;
    int  enable;
    int  clocks;
    int  sum;
    real s_first;

    initial begin
        code   = 32;
        enable = 1;
        clocks = 256;
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("fben=%d", enable));
        void'($value$plusargs("iin=%f", i_in));
        void'($value$plusargs("clocks=%d", clocks));
        if (code < 0 || code > 63 || clocks < 1 || !(enable == 0 || enable == 1)) begin
            $display("error: bad plusargs code=%0d fben=%0d clocks=%0d", code, enable, clocks);
            $finish;
        end
        trim = 6'(code);
        fben = enable[0];

        sum = 0;
        #(2.25 * T);
        s_first = dut.s;
        for (int k = 0; k <= clocks; k++) begin
            if ($test$plusargs("trace"))
                $display("state %0d %.17e %0d", k, dut.s, bs);
            if (k < clocks)
                sum += bs ? 1 : -1;
            if (k < clocks)
                #(T);
        end
        $display("summary %0d %0d %.17e %.17e %0d", clocks, sum, s_first, dut.s, bs);
        $display("done");
        $finish;
    end
endmodule
