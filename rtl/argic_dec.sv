// ---------------------------------------------------------------------------------------------------------
// rtl/argic_dec.sv: up/down coulomb counter with window count
// ---------------------------------------------------------------------------------------------------------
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

    // ---------------------------------------------------------------------------------------------------------
    // Reset synchroniser
    // ---------------------------------------------------------------------------------------------------------
    // rst_n clears every register with no clock, because the crystal may still be starting. Its release is
    // taken through two flops, so counting starts on the third rising edge and never on a metastable release.
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    wire run_n = rst_sync[1];

    // ---------------------------------------------------------------------------------------------------------
    // Counters
    // ---------------------------------------------------------------------------------------------------------
    logic [14:0] phase;      // clock in window
    logic [16:0] win_acc;    // window total so far
    wire  [16:0] step = bs ? 17'sd1 : -17'sd1;
    wire  [14:0] last = 15'((32'd1 << (8 + win_sel)) - 1);

    // A window already past a shortened last clock closes on the next edge (phase >= last), so a change of
    // win_sel takes effect at once and the window then in progress is a short one.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            acc       <= '0;
            win_acc   <= '0;
            win_count <= '0;
            win_valid <= 1'b0;
            phase     <= '0;
        end else begin
            acc <= acc + (bs ? 32'd1 : 32'hFFFF_FFFF);
            if (phase >= last) begin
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
