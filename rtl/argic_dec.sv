// argic_dec: the ARGIC decimator, an up/down coulomb counter with a window count.
//
// Each rising clk edge counts the comparator bit bs: +1 for bs = 1, -1 for bs = 0. acc is the running
// signed total since reset (two's complement, wraps at 2^32); win_count is the signed total of the last
// complete window of 2^(8 + win_sel) clocks (256 to 32768), and win_valid is high for the one clock in
// which a new win_count appears. The mean input over a window is win_count / 2^(8 + win_sel) in units of
// full scale.
//
// Reset (R9): rst_n low clears every register at once, with no clock (a crystal may still be starting);
// its release is taken through two flops, so counting starts on the third rising edge after rst_n rises
// and never on a metastable release. win_sel is a static setting (a pin strap or a register): a change
// takes effect at once, and the window then in progress is not a whole one.
`timescale 1ns / 1ps

module argic_dec (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    input  logic [2:0]  win_sel,
    output logic [31:0] acc,
    output logic [16:0] win_count,
    output logic        win_valid
);
    // reset synchroniser: asserted asynchronously, released through two flops
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    wire run_n = rst_sync[1];

    logic [14:0] phase;      // clock within the window
    logic [16:0] win_acc;    // signed total inside the current window
    wire  [16:0] step = bs ? 17'sd1 : -17'sd1;
    wire  [14:0] last = 15'((32'd1 << (8 + win_sel)) - 1);

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            acc       <= '0;
            win_acc   <= '0;
            win_count <= '0;
            win_valid <= 1'b0;
            phase     <= '0;
        end else begin
            acc <= acc + (bs ? 32'd1 : 32'hFFFF_FFFF);
            if (phase == last) begin
                win_count <= win_acc + step;
                win_valid <= 1'b1;
                win_acc   <= '0;
                phase     <= '0;
                end else begin
                win_acc   <= win_acc + step;
                win_valid <= 1'b0;
                phase     <= phase + 15'd1;
            end
        end
    end
endmodule
